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
| signoff/baomedi_core.toml (DRC, LVS, extraction, error50 on the extracted core, the own LU.b and wide-metal measurements, the layout fault) | SIGNOFF PASS | none |
| signoff/baomedi.toml (every row of the specification on the selector, the model, the circuit faults) | SIGNOFF PASS | signoff/pending lists the clamp-current spread over level and corner, the static error with two equal inputs at ff_hot, and the clamps' sensitivity to mismatch |

Both verdicts and every figure below come from `signoff run` of both configurations on 2026-12-25 on commit b73d6d9.
The core (the three preamplifiers and the rank stage) is drawn by layout/baomedi_core.py and extracted with its wiring capacitance, so every figure is that of the extracted core in the whole selector, while the bias, enable and follower blocks stay schematics with estimated wire loads.
The n-wells of the core that are not on a supply (the clamp wells on P and the input pairs' wells on their tails) are ports of the core, and the top level gives each the kit's deep n-well junction diode at its drawn area and perimeter, an estimate, since the kit's extraction leaves well capacitance out.
Every bench feeds IBIAS with exactly 0.5 uA while the selector runs.
The model row and the model figures in brackets come from the model bench with its records, run outside CI at tt and ff_hot on commits 50ed4b5 and 79bf5c4, and the model noise from ``make model`` at tt on commit e55c6da (datasheet, Model), on the same extracted core; CI runs the same bench at tt.
The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs), ff_hot (ff, 3.6 V, 85 C, passives bcs), ss_hot (ss, 3.0 V, 85 C, passives wcs) and ff_hot_wcs (ff, 3.6 V, 85 C, passives wcs).

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|
| wrong median picks (function) | 0 | 0 | 0 | 0 | 0 | 0 |
| median error, inputs 50 mV apart | 5 mV | 0.26 mV | 0.16 mV | 0.54 mV | 0.25 mV | 0.55 mV |
| median error, two inputs 20 mV apart | 10 mV | 0.23 mV | 0.14 mV | 0.51 mV | 0.21 mV | 0.51 mV |
| offset sigma, 30 mismatch samples | 4 mV | 2.58 mV (model 3.02 mV) | | | | |
| loop phase margin | 50 deg | 53.5 deg | 54.1 deg | 52.6 deg | 55.2 deg | 54.8 deg |
| settling to 2 mV after a 1 V step, every landing down to 1 mV | 4 us | 2.31 us | 2.04 us | 2.86 us | 3.07 us | 3.32 us |
| wake-up to 2 mV of the median | 10 us | 5.89 us | 6.06 us | 5.66 us | 6.02 us | 5.80 us |
| supply current, active | 8 uA | 7.44 uA | | | | |
| supply current, powered down at 85 C | 50 nA | 0.24 nA | | | | |
| output noise, 1 Hz to 1 MHz (stretch) | 300 uV | 197 uV (model 193 uV) | 161 uV | 244 uV | 261 uV | 252 uV |
| model against transistors, static median error | 1 mV | 0.0004 mV (null model 0.128 mV) | not run (signoff/pending) | 0.0004 mV (null 0.361 mV) | | |

signoff prints the rows as met "on the schematic" because three of the four blocks have no layout, and its note names them.
The settling row covers a non-median input that steps by 1 V and becomes the median, landing 1 mV to 10 mV from the old output, as well as 20 mV and 50 mV landings and steps of the median input, all in both directions.
Such a preamplifier crawls from its clamp on gm1 times the landing, so each clamp's current into the median output is held near its share of the 1 mV static budget over the whole range: the clamp references' shapes are chosen so that they drift with the median output rather than with VR, and the lower clamp is an 8:1 pair.
C1 of 0.19 pF puts the loop's unity-gain frequency at 1.31 MHz or more at 85 C, and the rank tails and I_SUM units are scaled to keep the VR pole in ratio (doc/design_notes.rst records the attempts).
The static error printed by the settle bench is 0.91 mV at most (ff_hot, two inputs equal at 0.70 V), against the 1 mV budget that keeps the 2 mV windows reachable; a DC operating point of the same case, run outside CI by an independent review, gives 1.02 mV, and signoff/pending lists it.
The core alone (signoff/baomedi_core.toml) gives the error50 figures on its extracted netlist, its DRC and LVS are clean (17,835 um2), and the project's own measurement puts every N+ area within 15.99 um of a substrate tie (LU.b, 20 um) with no spacing below the wide-metal rules.
The model predicts the selector from its blocks benched alone: each preamplifier's output current against its input difference and its output's distance from VR, the rank stage's current into VR, and the follower's VOUT against VR, all at the run's corner on the core as drawn; no operating point of the whole selector enters a parameter.
It solves the loop for any three inputs and agrees with the whole selector's operating point within 0.0004 mV at tt over 53 input sets (the error50 and error20 sets and 40 fixed-seed random triples), where a null model that returns the median of the inputs is 0.128 mV off; the worst static error of those sets is 0.128 mV at tt for both, and the error rows are larger because they read the output a few microseconds after each step.
Over the whole input range on a 10 mV grid (every order) the model's static error is 0.553 mV at worst at tt and 0.917 mV at ff_hot, both with two inputs equal at 0.70 V and the third at 1.70 V, where the whole selector's operating point gives 0.552 mV and 0.915 mV; at ss_cold the model bench has not finished (signoff/pending); the datasheet gives its error map, its error against spacing, its hand-over time beside the transistors' and 10,000 offset draws.
Three planted faults are caught: I_SUM built from five units fails the function row, the mirror's output cascode gated by its diode line fails the error50 row, and one input-pair finger strapped to the wrong input fails LVS.
The selector has no clocked logic (its enable inverters are transistor cells), so no logic bench, Icarus reset test or OpenROAD flow applies.
The shortest benches were also run outside CI on the extracted core at the seven crossings outside the five corners (mixed sf and fs, both supply ends against both temperatures, passives against the transistors), on commit b73d6d9, and every row holds there: the phase margin is 51.3 deg at worst (ff, -20 C, 3.6 V, bcs) and the settling 3.00 us at worst (doc/crossings.rst).
doc/datasheet.rst is the reference manual, with the model and its block benches, the plots, the records made outside CI (bias sensitivity, hand-over under mismatch, clamp currents, the model's records) and the integration notes.

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45, KLayout's Python module (in $PYTHON_EXE) and the IHP SG13G2 kit under $PDK_ROOT.
Only SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make demo` | draws the core, simulates the selector at tt with VIN1 = 0.9 V, VIN2 = 1.5 V and VIN3 swept from 0.7 V to 1.7 V, and writes the transfer curve to doc/transfer.png |
| `make test` | installs the Python test packages if they are missing and runs the tests |
| `make layout` | writes build/gds/baomedi_core.gds from layout/baomedi_core.py |
| `make layout-png` | draws the core and writes its picture to doc/core_layout.png |
| `make handover` | simulates the hand-over time against landing, 1 mV to 50 mV near both ends and mid-range, at the five corners, and writes doc/handover.png (outside CI) |
| `make handover-mismatch` | simulates the settle bench's hand-over landings of 3 to 6 mV from both clamps at tt over 16 fixed-seed mismatch samples, each settled to its own final value (benches/handover_mismatch.toml, outside CI) |
| `make bias-sensitivity` | simulates settle and wake at tt and ss_hot with IBIAS at 0.45 uA and 0.55 uA (outside CI) |
| `make handover-fine` | simulates the hand-over from 2.2 mV to 10 mV in 0.5 mV steps at ss_hot (outside CI) |
| `make clamps` | prints the clamp references and each clamp's current into the median output at medians of 0.75 V, 1.2 V and 1.65 V at the five corners, on the schematic (outside CI) |
| `make wells` | draws the core and checks that the well junctions of the top level carry the drawn wells' area and perimeter (CI runs it) |
| `make noise` | simulates the output noise spectrum to 100 MHz at the five corners and writes doc/noise.png (outside CI) |
| `make model` | runs the model bench at tt: the block benches, the model's error, offset, noise and hand-over, and its agreement with the whole selector beside the null and sign-swapped models |
| `make model-records` | runs the model bench at tt, ss_cold and ff_hot with its records (error map, error against spacing, hand-over against landing, offset draws) and writes doc/model_error_map.png, model_spacing.png, model_handover.png and model_offset.png (outside CI; the hand-over plot takes the transistor points of the corners that `make handover` has run) |
| `make model-fault` | runs the model bench at tt on a copy of the project with the planted fault mirror_cascode_gate applied (outside CI) |
| `make signoff` | draws the core and runs `signoff run` on signoff/baomedi_core.toml and signoff/baomedi.toml (about 7 minutes in all on 8 cores) |

CI runs `.ci/run`, which installs what it uses, runs `make test`, draws the core, checks the modelled well junctions against the drawn wells, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and both verdicts, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: baomedi_bias, baomedi_preamp, baomedi_rank, baomedi_core, baomedi_follower, baomedi_enable and the top level baomedi |
| benches/ | plain ngspice decks, one for each figure of the specification, plus transfer (the demo), handover, and branches, clamps and gates (operating points run outside CI); fixture.sp holds the column lines, supplies and bias source that the decks share |
| model/ | baomedi_model.py, the equations of the selector's error, offset, noise and hand-over; the block decks preamp.sp, rank.sp, rank_free.sp, follower.sp, preamp_offset.sp and rank_offset.sp; and model_bench.py, the signoff bench that runs them and compares the model with the whole selector |
| scripts/ | the plot scripts, the own measurement of LU.b and the wide-metal spacings (layout_rules.py) and the crossing runner |
| layout/ | baomedi_core.py, the klayout.db script that draws the core from the kit's PCells |
| signoff/ | the locked limits, the configurations of the core and of the selector, and the pending list |
| doc/ | datasheet, power-down levels, corner crossings, design review, design notes and the plots |
| tests/ | unit tests of the model, the model bench's measurements, the rule measurement, the plot scripts and the netlist design rules, test inputs in tests/cases/, planted faults in tests/faults/ |
