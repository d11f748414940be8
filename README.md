# Baomedi

Baomedi is a three-input analog median selector for column-parallel image sensors on IHP SG13G2, built from sg13_hv devices for a 3.0 V to 3.6 V supply and -20 C to 85 C.
It passes the median of three neighbouring column voltages (0.7 V to 1.7 V) to the column ADC across a 0.5 pF sample capacitor, so hot pixels and impulse noise are rejected before conversion.
Each input has its own high-gain preamplifier, and the three preamplifier outputs drive a rank stage of three NMOS differential pairs whose diode halves share I_SUM = 1.5 I_SS.
The rank node settles at the median preamplifier output, an isolated-well NMOS follower drives it onto the sample capacitor, and the output is fed back to every preamplifier.

```
 VIN1 ──►┌──────────────┐ V1  ┌───────────────────────┐
 VIN2 ──►│ 3 preamps    ├─V2─►│ rank stage            │ VR  ┌──────────────┐
 VIN3 ──►│ folded       │ V3  │ 3 NMOS pairs, I_SS    ├────►│ follower     ├──┬──► VOUT
   ┌────►│ cascode      │     │ I_SUM = 1.5 I_SS      │     │ NMOS in iso  │  │
   │     └──────▲───────┘     │ clamp refs VRL, GU    │     │ p-well       │ ═╪═ CS 0.5 pF
   │            └─────────────┴───────────────────────┘     └──────────────┘  │
   └──────────────────── VFB (wired to VOUT) ◄───────────────────────────────┘
 IBIAS ─► baomedi_bias ─► NB NBF NCAS PB PCAS        EN ─► baomedi_enable ─► PD PD_B
```

## Results

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/baomedi.toml (every row of the specification on the selector with its four blocks drawn and extracted, the hand-over under mismatch, the model, the circuit faults) | SIGNOFF OPEN | settling_mismatch misses (4.53 us against 4 us); signoff/pending also lists the clamp-current spread, the static error with two equal inputs at ff_hot, the bias tolerance, the model at ss_cold, the loop states that the loop bench does not set and the rank modes not yet built |
| signoff/baomedi_whole.toml (DRC, LVS and extraction of the whole strip, error50 on it, the own LU.b and wide-metal measurements, the assembly fault) | SIGNOFF PASS | none |
| signoff/baomedi_core.toml (DRC, LVS, extraction, error50 on the extracted core, the own LU.b and wide-metal measurements, the layout fault) | SIGNOFF PASS | none |
| signoff/baomedi_bias.toml, baomedi_enable.toml, baomedi_follower.toml (DRC, LVS and extraction of each block, wake-up or phase margin with it extracted) | SIGNOFF PASS each | the follower's isolation ring is not compared by LVS (signoff/pending, a limit of signoff) |

Every verdict and every figure in the table below marked CI comes from `.ci/run` on a clean clone of commit 4f81873 with an empty HOME on 2026-12-25 (`signoff run` of each configuration), which took 20.4 minutes on an otherwise idle 8-core machine; there the settle bench took at most 5.1 minutes (ff_hot_wcs) against its 30-minute time-out and the model bench 10.1 minutes against its 120 minutes. The same run on commit 7dc0ac3, whose circuit, benches and model figures are the same, gave the same verdicts and figures in 27.9 minutes while another model run shared the cores.
The selector's configuration extracts each block on its own and adds the assembly's wiring between them as loads, so its figures are those of the extracted blocks.
The n-wells that sit on no supply (the clamp wells on P, the input pairs' wells on their tails and the follower's isolated p-well) carry the kit's junction models at their drawn areas, an estimate, since the kit's extraction leaves well capacitance out.
Every bench feeds IBIAS with exactly 0.5 uA while the selector runs.
The records marked outside CI were run with `signoff sim` on the extracted blocks of the same circuit on the same day, and the model's records were last made on the core drawn across 112 um (commits 50ed4b5 and 79bf5c4) and have not been rerun on the strip.
The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs), ff_hot (ff, 3.6 V, 85 C, passives bcs), ss_hot (ss, 3.0 V, 85 C, passives wcs) and ff_hot_wcs (ff, 3.6 V, 85 C, passives wcs).

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_hot_wcs | Source |
|---|---|---|---|---|---|---|---|
| wrong median picks (function) | 0 | 0 | 0 | 0 | 0 | 0 | CI |
| median error, inputs 50 mV apart | 5 mV | 0.42 mV | 0.27 mV | 0.77 mV | 0.49 mV | 0.78 mV | CI |
| the same, whole strip extracted in one piece | 5 mV | 0.42 mV | 0.27 mV | 0.77 mV | 0.49 mV | 0.78 mV | CI (signoff/baomedi_whole.toml) |
| median error, two inputs 20 mV apart | 10 mV | 0.36 mV | 0.23 mV | 0.70 mV | 0.41 mV | 0.70 mV | CI |
| offset sigma, 30 mismatch samples | 4 mV | 2.91 mV (model 3.02 mV) | | | | | CI |
| loop phase margin, general method, the loop bench's states (not the worst state; see below) | 50 deg | 58.0 deg | 62.9 deg | 53.5 deg | 59.2 deg | 59.0 deg | CI |
| settling to 2 mV after a 1 V step, every landing down to 1 mV | 4 us | 2.65 us | 2.28 us | 3.37 us | 3.19 us | 3.73 us | CI |
| settling under mismatch, mean plus 3 sigma of 16 samples (open) | 4 us | 3.57 us | | | 4.10 us | 4.53 us | CI at ff_hot_wcs; tt and ss_hot from `make handover-mismatch`, outside CI |
| wake-up to 2 mV of the median | 10 us | 6.42 us | 6.82 us | 6.11 us | 6.82 us | 6.15 us | CI |
| supply current, active | 8 uA | 7.44 uA | | | | | CI |
| supply current, powered down at 85 C | 50 nA | 0.24 nA | | | | | CI |
| output noise, 1 Hz to 1 MHz (stretch) | 300 uV | 196 uV (model 194 uV) | 159 uV | 248 uV | 257 uV | 249 uV | CI |
| output noise, 1 Hz to 100 MHz (no row; what the ADC samples) | | 548 uV | 483 uV | 640 uV | 597 uV | 597 uV | CI (the noise bench prints it beside the row) |
| model against transistors, static median error | 1 mV | 0.0004 mV (null model 0.128 mV) | | | | | CI |
| area of the strip, 20 um wide | | 11,156 um2 | | | | | layout |

The phase margin is taken by Middlebrook's general method (voltage and current injection at the same break); a voltage source alone reads 3 to 4 deg higher, because the follower's output impedance is not small against the VFB load (datasheet, Loop).
A 142 kOhm rhigh resistor in series with each preamplifier's MIM puts a zero near 4 f_u, which brought the lowest margin of the loop bench's states at ff_hot, extracted blocks, from 48.9 deg (the general method on the circuit of commit 718138d, design notes) to 53.5 deg (the CI run above).
Those states put the median on VIN2's preamplifier or make two or three inputs equal.
With the median on VIN1's preamplifier, a state that the loop bench does not set and CI does not measure, a run outside CI whose deck is not in the project found that the extracted blocks keep several degrees less: at the 50 deg limit at ff_hot and below it at the sf, 85 C, 3.6 V, bcs crossing, while the schematic, on which the specification holds the row, still meets it (datasheet, Loop).
The settling row covers a non-median input that steps by 1 V and becomes the median, landing 1 mV to 10 mV from the old output, as well as 20 mV and 50 mV landings and steps of the median input, all in both directions.
Such a preamplifier crawls from its clamp on gm1 times the landing, so each clamp's current into the median output is held near its share of the 1 mV static budget over the whole range, and each preamplifier output carries about 0.23 pF with its wiring along the strip.
Under mismatch the same landings spread with the preamplifiers' offsets, and the settling_mismatch row misses (design notes, Hand-over under mismatch).
The bias tolerance for which every row holds is 0.46 uA to 0.53 uA (datasheet, Bias sensitivity): at 0.45 uA the settling row takes 4.06 us at ff_hot_wcs, and at 0.55 uA the supply current rises to 8.2 uA.
The whole strip drawn and extracted in one piece (signoff/baomedi_whole.toml) gives the error50 row at every corner, 0.78 mV at worst (ff_hot_wcs), and its loop, settling and wake-up, run once outside CI at every corner (`make whole`) on the strip before the zero, are in the datasheet beside these figures.
Four planted faults are caught: I_SUM built from five units fails the function row, the mirror's output cascode gated by its diode line fails the error50 row, one input-pair finger strapped to the wrong input fails the core's LVS, and a bridge between the bias block and the core left out of the assembly fails the whole strip's LVS.
The selector has no clocked logic (its enable inverters are transistor cells), so no logic bench, Icarus reset test or OpenROAD flow applies.
The loop bench was run again outside CI at the seven crossings outside the five corners with every block extracted, on 2026-12-25 on the circuit of this release, and gives 53.4 deg in the lowest of its states (sf, 85 C, 3.6 V, bcs), which is not the worst state (above); the other benches of `make crossings` were last run there on the strip before the zero (commit c1f206c, doc/crossings.rst).
doc/datasheet.rst is the reference manual: floorplan, pins and placement, the model and its block benches, the plots, the records made outside CI and the integration notes.

## Floorplan

The selector is drawn as one column strip, 20 um wide and 557.82 um long (11,156 um2), with the inputs at one end and VOUT at the other; VDD, VSS, IBIAS and EN run the whole length on Metal5, so strips abut side by side.

```
 VIN1..3 ─► │ enable │ bias │ preamp 1 │ preamp 2 │ preamp 3 │ rank stage │ follower + CS │ ─► VOUT
            │ 5.3 um │ 29.6 │ 124.3 um │ 124.3 um │ 124.3 um │  118.6 um  │    28.4 um    │
```

![The strip, inputs on the left](doc/strip_layout.png)

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45, KLayout's Python module (in $PYTHON_EXE) and the IHP SG13G2 kit under $PDK_ROOT.
Only SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make demo` | draws the selector, simulates it at tt with VIN1 = 0.9 V, VIN2 = 1.5 V and VIN3 swept from 0.7 V to 1.7 V, and writes the transfer curve to doc/transfer.png |
| `make test` | installs the Python test packages if they are missing and runs the tests |
| `make layout` | draws each block from its script in layout/ and the strip from layout/baomedi.py into build/gds/ |
| `make layout-png` | draws the strip and writes its picture to doc/strip_layout.png |
| `make extracted` | extracts each drawn block and the whole strip with signoff into build/extracted/ |
| `make wire-loads` | prints the capacitance that the assembly's own wiring adds to each net between blocks, for the top level's loads |
| `make whole` | simulates the loop (taken from the closed loop), settling and wake-up on the whole strip drawn and extracted at the five corners (outside CI) |
| `make crossings` | runs the shortest benches at the seven crossings outside the five corners with every block extracted (outside CI) |
| `make handover` | simulates the hand-over time against landing, 1 mV to 50 mV near both ends and mid-range, at the five corners, and writes doc/handover.png (outside CI) |
| `make handover-mismatch` | simulates the hand-over landings of 3 to 6 mV from both clamps over 16 fixed-seed mismatch samples, each settled to its own final value, at tt and ss_hot (records) and at ff_hot_wcs (the settling_mismatch row, which CI also runs); outside CI, and it fails while that row misses |
| `make bias-sensitivity` | simulates the bench of every row that is not sampled at ss_hot and ff_hot_wcs with IBIAS at 0.45 uA and 0.55 uA (outside CI) |
| `make handover-fine` | simulates the hand-over from 2.2 mV to 10 mV in 0.5 mV steps at ss_hot (outside CI) |
| `make clamps` | prints the clamp references and each clamp's current into the median output at medians of 0.75 V, 1.2 V and 1.65 V at the five corners, on the schematic (outside CI) |
| `make wells` | draws the core and checks that the well junctions of the top level carry the drawn wells' area and perimeter (CI runs it) |
| `make noise` | simulates the output noise spectrum to 100 MHz at the five corners and writes doc/noise.png (outside CI) |
| `make model` | runs the model bench at tt: the block benches, the model's error, offset, noise and hand-over, and its agreement with the whole selector beside the null and sign-swapped models |
| `make model-records` | runs the model bench at tt, ss_cold and ff_hot with its records (error map, error against spacing, hand-over against landing, offset draws) and writes doc/model_error_map.png, model_spacing.png, model_handover.png and model_offset.png (outside CI; the hand-over plot takes the transistor points of the corners that `make handover` has run) |
| `make model-fault` | runs the model bench at tt on a copy of the project with the planted fault mirror_cascode_gate applied (outside CI) |
| `make signoff` | draws the selector and runs `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which installs what it uses, runs `make test`, draws the selector, checks the modelled well junctions against the drawn wells, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and every verdict, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: baomedi_bias, baomedi_preamp, baomedi_rank, baomedi_core, baomedi_follower, baomedi_enable and the top level baomedi with its loads; cells/drawn/baomedi.spice is the top level as the strip draws it, for its LVS |
| benches/ | plain ngspice decks, one for each figure of the specification, plus transfer (the demo), handover, and branches, clamps and gates (operating points run outside CI); fixture.sp holds the column lines, supplies and bias source that the decks share |
| model/ | baomedi_model.py, the equations of the selector's error, offset, noise and hand-over; the block decks preamp.sp, rank.sp, rank_free.sp, follower.sp, preamp_offset.sp and rank_offset.sp; and model_bench.py, the signoff bench that runs them and compares the model with the whole selector |
| scripts/ | the plot scripts, the own measurement of LU.b and the wide-metal spacings (layout_rules.py), the assembly's wire loads (wire_loads.py) and the crossing runner |
| layout/ | one klayout.db script a block (baomedi_enable.py, baomedi_bias.py, baomedi_core.py, baomedi_follower.py), the assembly baomedi.py, and strip.py with the strip's rails, lanes and drawing calls |
| signoff/ | the locked limits, the configurations of the selector, of the whole strip and of each drawn block, and the pending list |
| doc/ | datasheet, power-down levels, corner crossings, design review, design notes and the plots |
| tests/ | unit tests of the model, the model bench's measurements, the rule measurement, the plot scripts and the netlist design rules, test inputs in tests/cases/, planted faults in tests/faults/ |
