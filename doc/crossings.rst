Corner crossings
================

Signoff holds every row at five corners: tt, ss_cold, ff_hot, ss_hot (ss, 3.0 V, 85 C, wcs) and ff_hot_wcs (ff, 3.6 V, 85 C, wcs).
Before the corners count as closed, the shortest benches of every block were also run outside CI at the crossings that the specification's ranges allow outside those five: fast and hot at low supply, fast and cold at high supply, the mixed corners sf and fs, and passives at the opposite extreme of the transistors.
Each run used ``python3 scripts/crossing.py BENCH CROSSING``, with ``--extracted`` for each drawn block's netlist from ``signoff extract`` (``make crossings`` runs them all).

Drawn strip with the zero under each C1, loop bench
---------------------------------------------------

Run on 2026-12-25 on the circuit of commit 7dc0ac3 (the strip with a 142 kOhm rhigh resistor under each preamplifier's MIM), with every block extracted as below; only the loop bench, which now takes the loop gain by Middlebrook's general method, was run again (``python3 scripts/crossing.py benches/loop.sp CROSSING`` with ``--extracted`` for each block).
The other benches of the section below were not run again on this circuit.
The phase margin column gives the lowest of the loop bench's states, which put the median on VIN2's preamplifier or make two or three inputs equal; it is not the worst state (datasheet, Loop).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - phase margin, general method (deg)
     - lower clamp margin (deg)
     - lower clamp overshoot (%)
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 53.9
     - 75.4
     - 36.9
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 55.7
     - 75.7
     - 50.9
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 62.7
     - 81.1
     - 37.7
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 63.1
     - 81.1
     - 38.3
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 53.8
     - 75.7
     - 37.0
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 53.4
     - 75.7
     - 36.7
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 55.8
     - 75.0
     - 47.6

Drawn strip, every block extracted
----------------------------------

Run on 2026-12-25 on commit c1f206c, at the stated bias of exactly 0.5 uA and with the well junctions modelled, with every block drawn by its script in layout/ and extracted by ``signoff extract`` (wiring capacitance), and the assembly's own wiring as the top level's loads, the netlist of signoff/baomedi.toml.
The benches are function, error20, loop, settle (hand-over landings of 1 mV to 10 mV from both clamps, with 2.2 mV), wake and supply_off.
The lower-clamp columns come from the loop bench and the static error is the settle bench's final error, figures that no row locks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - wrong picks
     - error20 (mV)
     - phase margin (deg)
     - lower clamp margin (deg)
     - lower clamp overshoot (%)
     - settle (us)
     - settle static error (mV)
     - wake (us)
     - power-down (nA)
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - 0.38
     - 52.4
     - 72.6
     - 40.4
     - 2.61
     - 0.82
     - 6.19
     - 0.47
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 0
     - 0.43
     - 50.8
     - 71.1
     - 57.8
     - 2.23
     - 0.85
     - 5.98
     - 0.13
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 0
     - 0.22
     - 52.5
     - 72.9
     - 45.3
     - 2.04
     - 0.40
     - 6.57
     - 0.07
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 0
     - 0.24
     - 52.8
     - 72.8
     - 46.0
     - 2.20
     - 0.44
     - 6.48
     - 0.07
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 0
     - 0.65
     - 51.9
     - 72.9
     - 40.3
     - 3.20
     - 0.82
     - 6.41
     - 0.32
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 0
     - 0.66
     - 52.2
     - 72.9
     - 40.7
     - 3.44
     - 0.85
     - 6.33
     - 0.27
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 0
     - 0.23
     - 51.1
     - 70.5
     - 53.6
     - 1.99
     - 0.38
     - 6.73
     - 0.07

Every row holds at every crossing.
The phase margin is lowest at the cold fast and cold bcs crossings, 50.8 and 51.1 degrees, where the unity-gain frequency reaches 2.10 MHz and 2.01 MHz.
The lower clamp overshoots by up to 58 % at ff, -20 C, 3.6 V, while its phase margin stays above 70 degrees.
The slowest hand-over is 3.44 us (fs, 85 C, 3.6 V), the static error stays within 0.85 mV and the wake-up within 6.73 us.

Extracted core, clamp references that track the median output
-------------------------------------------------------------

This record was made before the strip, on the core drawn 112 um across.


Run on 2026-12-25 on commit b73d6d9, at the stated bias of exactly 0.5 uA and with the well junctions modelled, with the core drawn by layout/baomedi_core.py and extracted by ``signoff extract signoff/baomedi_core.toml baomedi_core`` (wiring capacitance), in the whole selector whose bias, enable and follower blocks stay schematics with their estimated wire loads.
The benches are function, error20, loop, settle (hand-over landings of 1 mV to 10 mV from both clamps, with 2.2 mV), wake and supply_off.
The lower-clamp columns come from the loop bench and the static error is the settle bench's final error, figures that no row locks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - wrong picks
     - error20 (mV)
     - phase margin (deg)
     - lower clamp margin (deg)
     - lower clamp overshoot (%)
     - settle (us)
     - settle static error (mV)
     - wake (us)
     - power-down (nA)
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - 0.23
     - 53.0
     - 72.5
     - 25.1
     - 2.32
     - 0.85
     - 5.48
     - 0.49
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 0
     - 0.36
     - 51.3
     - 71.2
     - 40.3
     - 1.96
     - 0.85
     - 5.65
     - 0.14
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 0
     - 0.13
     - 53.8
     - 73.9
     - 28.3
     - 1.89
     - 0.40
     - 5.89
     - 0.07
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 0
     - 0.16
     - 54.3
     - 73.9
     - 28.7
     - 2.05
     - 0.44
     - 5.80
     - 0.07
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 0
     - 0.47
     - 52.4
     - 72.7
     - 25.0
     - 2.80
     - 0.81
     - 5.90
     - 0.34
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 0
     - 0.48
     - 52.9
     - 72.8
     - 25.1
     - 3.00
     - 0.83
     - 5.80
     - 0.27
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 0
     - 0.14
     - 51.6
     - 71.1
     - 36.6
     - 1.76
     - 0.37
     - 5.89
     - 0.07

Every row holds at every crossing.
The phase margin is lowest at the cold fast and cold bcs crossings, 51.3 and 51.6 degrees, where the unity-gain frequency reaches 2.28 MHz and 2.19 MHz with C1 of 0.19 pF; the follower and mirror poles do not rise as fast.
The lower clamp overshoots by up to 40 % at ff, -20 C, 3.6 V, while its phase margin stays above 71 degrees.
The slowest hand-over is 3.00 us (fs, 85 C, 3.6 V), and the static error stays within 0.85 mV.

The sections below are the earlier records, kept with the circuit and bias they were run on.
They predate the stated bias (the benches then fed IBIAS about 6 % above 0.5 uA) and the modelled well junctions, and two of their crossings, ss_hot_low (ss, 3.0 V, 85 C, wcs) and ff_hot_wcs, are now signoff corners.

Extracted core, references from VR
----------------------------------

Run on 2026-12-24 on commit 086733e, with the core drawn by layout/baomedi_core.py and extracted by ``signoff extract signoff/baomedi_core.toml baomedi_core`` (wiring capacitance), in the whole selector whose bias, enable and follower blocks stay schematics with their estimated wire loads.
The settle bench holds the hand-over landings of 1 mV to 10 mV from both clamps.
The lower-clamp column is the phase margin of the lower clamp loop from the loop bench, and the static error is the settle bench's final error, figures that no row locks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - wrong picks
     - error20 (mV)
     - phase margin (deg)
     - lower clamp margin (deg)
     - settle (us)
     - settle static error (mV)
     - wake (us)
     - power-down (nA)
   * - ss_hot_low
     - ss, 3.0 V, 85 C, wcs
     - 0
     - 0.34
     - 57.8
     - 77.2
     - **5.14**
     - 1.33
     - 6.24
     - 0.09
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - 0.36
     - 54.4
     - 74.5
     - 3.77
     - 1.40
     - 5.62
     - 0.41
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 0
     - 0.25
     - 56.1
     - 73.0
     - 2.53
     - 0.30
     - 5.67
     - 0.10
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 0
     - 0.19
     - 56.0
     - 75.3
     - 3.53
     - 0.86
     - 6.09
     - 0.03
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 0
     - 0.14
     - 56.4
     - 75.3
     - 3.43
     - 0.62
     - 5.97
     - 0.03
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 0
     - 0.46
     - 53.8
     - 74.6
     - 3.76
     - 0.79
     - 5.94
     - 0.27
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 0
     - 0.46
     - 54.2
     - 74.7
     - 3.97
     - 0.63
     - 5.83
     - 0.20
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 0
     - 0.16
     - 53.0
     - 72.6
     - 3.00
     - 0.70
     - 5.94
     - 0.03
   * - ff_hot_wcs
     - ff, 3.6 V, 85 C, wcs
     - 0
     - 0.51
     - 57.0
     - 77.1
     - **4.50**
     - 0.71
     - 5.97
     - 0.62

The settling row is missed at two crossings, both hot.
At ss, 85 C and 3.0 V a landing of 6 mV that leaves the lower clamp near 1.69 V takes 5.14 us (landings of 4 mV and 5 mV take 4.63 us and 5.11 us), because the unity-gain frequency falls to 1.09 MHz and the lower clamp leaks only 0.07 nA into the median output at the top of the range, so the preamplifier crawls about 0.2 V on gm1 times the landing.
At ff, 85 C and 3.6 V with wcs passives a landing of 4 mV that leaves the upper clamp near 0.71 V takes 4.50 us, where the wcs MIM capacitance puts the unity-gain frequency at 1.15 MHz and the upper clamp leaks 0.19 nA at the bottom of the range.
The clamps' leakage at the median varies about threefold over the input range, against the median output's offset from VR, which moves by 15 mV to 20 mV over the range, and no placement of either clamp closes both ends at these two crossings within the 1 mV static budget.
The same two crossings at 3.0 V leave 1.33 mV and 1.40 mV of static error with two inputs equal at 1.70 V, against that budget.
Both misses are listed in signoff/pending.
Every other figure is inside its limit at every crossing.
The lowest phase margin is 53.0 deg at ss, -20 C, 3.0 V with bcs passives, where the unity-gain frequency rises to 1.84 MHz.
The lower clamp keeps 72.6 deg or more, and the step of a clamped preamplifier overshoots by at most 16.0 % (lower clamp, same crossing) and 2.4 % (upper clamp).
The power-down column is the supply_off bench at the crossing's own temperature, averaged from 15 us to 20 us after start with every node parked; the largest is 0.62 nA at ff, 3.6 V, 85 C with wcs passives.

Extracted core of the previous circuit
--------------------------------------


Run earlier on 2026-12-24 on the circuit of commit 0051feb, before the clamps were moved and C1 reduced, with the core drawn by layout/baomedi_core.py and extracted by ``signoff extract signoff/baomedi_core.toml baomedi_core`` (wiring capacitance), in the whole selector whose bias, enable and follower blocks stay schematics with their estimated wire loads.
The lower-clamp column is the phase margin of the lower clamp loop from the loop bench, a figure that no row locks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - wrong picks
     - error20 (mV)
     - phase margin (deg)
     - lower clamp margin (deg)
     - settle (us)
     - wake (us)
     - power-down (nA)
   * - ss_hot_low
     - ss, 3.0 V, 85 C, wcs
     - 0
     - 0.34
     - 60.7
     - 79.5
     - 3.88
     - 7.41
     - 0.09
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - 0.33
     - 57.1
     - 77.4
     - 3.41
     - 6.74
     - 0.42
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 0
     - 0.28
     - 55.9
     - 75.9
     - 2.34
     - 6.28
     - 0.10
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 0
     - 0.15
     - 58.8
     - 77.9
     - 2.85
     - 6.93
     - 0.03
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 0
     - 0.15
     - 59.3
     - 77.9
     - 2.81
     - 6.75
     - 0.03
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 0
     - 0.53
     - 56.6
     - 77.5
     - 3.25
     - 6.85
     - 0.28
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 0
     - 0.53
     - 57.0
     - 77.6
     - 3.17
     - 6.65
     - 0.20
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 0
     - 0.15
     - 55.7
     - 75.8
     - 2.70
     - 6.85
     - 0.03
   * - ff_hot_wcs
     - ff, 3.6 V, 85 C, wcs
     - 0
     - 0.58
     - 60.0
     - 79.4
     - 3.65
     - 6.78
     - 0.62

Every figure was inside its limit at every crossing, with the settle bench of that time, which held landings of 20 mV and more only.
The slowest settling was at ss, 85 C and 3.0 V: 3.88 us against the 4 us limit, the thinnest margin of any figure in these runs, where the unity-gain frequency falls to 0.92 MHz.
The lowest phase margin is 55.7 deg at ss, -20 C, 3.0 V with bcs passives, where the unity-gain frequency rises to 1.56 MHz; ff at -20 C and 3.6 V gives 55.9 deg at 1.61 MHz.
The lower clamp keeps 75.8 deg or more, and the step of a clamped preamplifier overshoots by at most 11.4 % (lower clamp, ff, -20 C, 3.6 V) and 3.0 % (upper clamp).
The power-down column is the supply_off bench at the crossing's own temperature, averaged from 15 us to 20 us after start with every node parked; the largest is 0.62 nA at ff, 3.6 V, 85 C with wcs passives.

Schematic of the first circuit
------------------------------

Run earlier on 2026-12-24 on the schematic of the first circuit, before the repairs of the design review (isolbox terminal order, park switches on every floating node, 3:1 lower-clamp mirror, three-unit NBF line, C1 of 0.33 pF) and before the core was drawn.
These figures no longer describe the product and are kept as the record of that run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - wrong picks
     - error20 (mV)
     - phase margin (deg)
     - settle (us)
     - wake (us)
     - power-down (nA)
   * - ss_hot_low
     - ss, 3.0 V, 85 C, wcs
     - 0
     - 0.68
     - 61.8
     - 3.20
     - 7.50
     - 0.08
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0
     - 0.67
     - 58.4
     - 2.50
     - 6.70
     - 0.50
   * - ff_cold_high
     - ff, 3.6 V, -20 C, bcs
     - 0
     - 0.44
     - 56.7
     - 1.75
     - 6.78
     - 0.19
   * - sf_cold_low
     - sf, 3.0 V, -20 C, wcs
     - 0
     - 0.31
     - 59.8
     - 2.05
     - 7.14
     - 0.04
   * - fs_cold_low
     - fs, 3.0 V, -20 C, wcs
     - 0
     - 0.30
     - 60.3
     - 2.04
     - 7.01
     - 0.96
   * - sf_hot_high
     - sf, 3.6 V, 85 C, bcs
     - 0
     - 0.89
     - 58.0
     - 2.60
     - 7.14
     - 0.42
   * - fs_hot_high
     - fs, 3.6 V, 85 C, bcs
     - 0
     - 0.88
     - 58.5
     - 2.58
     - 6.53
     - 0.17
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
     - 0
     - 0.29
     - 57.1
     - 1.77
     - 6.93
     - 0.96
   * - ff_hot_wcs
     - ff, 3.6 V, 85 C, wcs
     - 0
     - 0.94
     - 61.0
     - 3.05
     - 7.01
     - 0.96

The power-down column of this run averages the same window, so at -20 C it included the slow discharge of nodes that then settled only by leakage.

Operating points
----------------

Three operating points were run on 2026-12-24 at crossings with decks that signoff does not hold, on the schematic of the current circuit (extraction adds only capacitance, so the DC levels of the extracted core are the same, and these decks probe devices by name).
With 1 V across the inputs of a saturated preamplifier, the starved cascode branch carries 0.128 uA to 0.131 uA at ss_cold, sf and fs (both ends of supply and temperature) and ff_hot, against the 0.1 uA that the design review asks for (benches/branches.sp).
At the median input the clamps leak at most 0.39 nA into the preamplifier output at tt, ss_cold, ff_hot, fs_hot_high and sf_hot_high, against 1 nA, and the saturated outputs rest 0.25 V to 0.30 V below and 0.22 V to 0.29 V above VR (benches/clamps.sp).
The enable inverters, the series switch and the park switches see at most 3.6 V across the gate oxide at ff_hot, in both EN states (benches/gates.sp).
