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
| signoff/baomedi.toml (every row of the specification on the selector, the model, the circuit faults) | SIGNOFF PASS | signoff/pending lists two corner crossings outside the signoff corners |

Both verdicts and every figure below come from `signoff run` of both configurations on 2026-12-24 on the circuit of commit 086733e, except the phase margin, which comes from `.ci/run` on a clean clone of the final commit of this release with an empty HOME.
That run gives the same verdicts, and its loop bench, whose clamp probes no longer load a bias line, moved the phase margin by 0.03 deg at most.
The core (the three preamplifiers and the rank stage) is drawn by layout/baomedi_core.py and extracted with its wiring capacitance, so every figure is that of the extracted core in the whole selector, while the bias, enable and follower blocks stay schematics with estimated wire loads.
The model row compares the Python model with that same netlist.
The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| wrong median picks (function) | 0 | 0 | 0 | 0 |
| median error, inputs 50 mV apart | 5 mV | 0.24 mV | 0.16 mV | 0.54 mV |
| median error, two inputs 20 mV apart | 10 mV | 0.21 mV | 0.16 mV | 0.50 mV |
| offset sigma, 30 mismatch samples | 4 mV | 2.07 mV (model 2.91 mV) | | |
| loop phase margin | 50 deg | 55.4 deg | 56.3 deg | 53.9 deg |
| settling to 2 mV after a 1 V step, every landing down to 1 mV | 4 us | 3.41 us | 3.68 us | 3.81 us |
| wake-up to 2 mV of the median | 10 us | 5.96 us | 6.19 us | 5.71 us |
| supply current, active | 8 uA | 7.39 uA | | |
| supply current, powered down at 85 C | 50 nA | 0.18 nA | | |
| output noise, 1 Hz to 1 MHz (stretch) | 300 uV | 203 uV (model 202 uV) | 166 uV | 253 uV |
| model against transistors, static median error | 1 mV | 0.00002 mV | | |

signoff prints these rows as met "on the schematic" because three of the four blocks have no layout, and its note names them.
The settling row covers a non-median input that steps by 1 V and becomes the median, landing 1 mV to 10 mV from the old output, as well as 20 mV and 50 mV landings and steps of the median input, all in both directions.
Such a preamplifier crawls from its clamp on gm1 times the landing, so each clamp is placed where its leakage at the median takes its share of the 1 mV static budget, and C1 is 0.27 pF (doc/design_notes.rst records the three attempts).
The core alone (signoff/baomedi_core.toml) gives the same error50 figures on its extracted netlist, its DRC and LVS are clean (17,661 um2), and the project's own measurement puts every N+ area within 16.86 um of a substrate tie (LU.b, 20 um) with no spacing below the wide-metal rules.
The model and the transistors both give a static error of 0.148 mV at worst over the error50 and error20 input sets at tt; the error rows are larger because they read the output a few microseconds after each step.
Three planted faults are caught: I_SUM built from five units fails the function row, the mirror's output cascode gated by its diode line fails the error50 row (and moves the model's error to 25.9 mV), and one input-pair finger strapped to the wrong input fails LVS.
The selector has no clocked logic (its enable inverters are transistor cells), so no logic bench, Icarus reset test or OpenROAD flow applies.
The corner crossings outside these three corners (mixed sf and fs, both supply ends against both temperatures, passives against the transistors) were run outside CI on the extracted core on 2026-12-24 (doc/crossings.rst).
Two of them miss the settling row, 5.14 us at ss, 85 C, 3.0 V and 4.50 us at ff, 85 C, 3.6 V with wcs passives, and two equal inputs at 1.70 V leave up to 1.40 mV of static error at the hot crossings at 3.0 V; signoff/pending lists them.
doc/datasheet.rst is the reference manual, with the model's parameters, the plots and the integration notes.

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45, KLayout's Python module (in $PYTHON_EXE) and the IHP SG13G2 kit under $PDK_ROOT.
Only SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make demo` | draws the core, simulates the selector at tt with VIN1 = 0.9 V, VIN2 = 1.5 V and VIN3 swept from 0.7 V to 1.7 V, and writes the transfer curve to doc/transfer.png |
| `make test` | installs the Python test packages if they are missing and runs the tests |
| `make layout` | writes build/gds/baomedi_core.gds from layout/baomedi_core.py |
| `make layout-png` | draws the core and writes its picture to doc/core_layout.png |
| `make handover` | simulates the hand-over time against landing, 1 mV to 50 mV near both ends and mid-range, at tt, ss_cold and ff_hot, and writes doc/handover.png (outside CI) |
| `make noise` | simulates the output noise spectrum to 100 MHz at tt, ss_cold and ff_hot and writes doc/noise.png (outside CI) |
| `make model` | runs the model bench at tt: block simulations, the model's error, offset and noise, and its agreement with the whole selector |
| `make signoff` | draws the core and runs `signoff run` on signoff/baomedi_core.toml and signoff/baomedi.toml (about 11 minutes in all on 8 cores) |

CI runs `.ci/run`, which installs what it uses, runs `make test`, draws the core, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and both verdicts, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: baomedi_bias, baomedi_preamp, baomedi_rank, baomedi_core, baomedi_follower, baomedi_enable and the top level baomedi |
| benches/ | plain ngspice decks, one for each figure of the specification, plus transfer (the demo), handover, and branches, clamps and gates (operating points run outside CI); fixture.sp holds the column lines, supplies and bias source that the decks share |
| model/ | baomedi_model.py, the equations of the selector's error, offset and noise, and model_bench.py, the signoff bench that simulates the blocks for its parameters |
| scripts/ | the plot scripts, the own measurement of LU.b and the wide-metal spacings (layout_rules.py) and the crossing runner |
| layout/ | baomedi_core.py, the klayout.db script that draws the core from the kit's PCells |
| signoff/ | the locked limits, the configurations of the core and of the selector, and the pending list |
| doc/ | datasheet, power-down levels, corner crossings, design review, design notes and the plots |
| tests/ | unit tests of the model, the model bench's measurements, the rule measurement, the plot scripts and the netlist design rules, test inputs in tests/cases/, planted faults in tests/faults/ |
