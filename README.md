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

Every figure below is from the schematic (transistors with estimated wire loads, no layout yet), made by `signoff run signoff/baomedi.toml` on 2026-12-24 at the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| wrong median picks (function) | 0 | 0 | 0 | 0 |
| median error, inputs 50 mV apart | 5 mV | 0.56 mV | 0.35 mV | 1.04 mV |
| median error, two inputs 20 mV apart | 10 mV | 0.48 mV | 0.30 mV | 0.93 mV |
| offset sigma, 30 mismatch samples | 4 mV | 2.85 mV | | |
| loop phase margin | 50 deg | 59.3 deg | 60.3 deg | 58.0 deg |
| settling to 2 mV after a 1 V step | 4 us | 2.27 us | 2.11 us | 2.54 us |
| wake-up to 2 mV of the median | 10 us | 7.05 us | 7.26 us | 6.73 us |
| supply current, active | 8 uA | 7.10 uA | | |
| supply current, powered down at 85 C | 50 nA | 0.19 nA | | |
| output noise, 1 Hz to 1 MHz (stretch) | 300 uV | 216 uV | 178 uV | 268 uV |
| model against transistors | 1 mV | not built | | |

The shortest benches were also run once at the corner crossings of the supply and temperature ranges, sf, fs and opposite passives, and every row held there (doc/crossings.rst).
The verdict of that run is SIGNOFF OPEN: every failing item stands in signoff/pending, which holds the model, the layout of the core and the planted faults still to come.
The core is not drawn yet, so the rows that the specification holds on extracted transistors are met only on the schematic.

## Use

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT.
Only SIGNOFF PASS from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make demo` | simulates the selector at tt with VIN1 = 0.9 V, VIN2 = 1.5 V and VIN3 swept from 0.7 V to 1.7 V, and writes the transfer curve to doc/transfer.png |
| `make handover` | simulates the hand-over time against landing, 3 mV to 50 mV, at tt, ss_cold and ff_hot, and writes doc/handover.png (outside CI) |
| `make test` | installs the Python test packages if they are missing and runs the tests |
| `make signoff` | runs `signoff run signoff/baomedi.toml`, every bench at every corner (under 2 minutes on 8 cores) |

CI runs `.ci/run`, which installs what it uses, runs `make test`, runs `signoff run signoff/baomedi.toml` whole, prints signoff/pending and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: baomedi_bias, baomedi_preamp, baomedi_rank, baomedi_core, baomedi_follower, baomedi_enable and the top level baomedi |
| benches/ | plain ngspice decks, one for each figure of the specification, plus transfer (the demo), handover, and branches, clamps and gates (operating points run outside CI) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, power-down levels, design review and design notes |
| tests/ | unit tests of the plot script and of the netlist design rules, test inputs in tests/cases/, planted faults in tests/faults/ |
