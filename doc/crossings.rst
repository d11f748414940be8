Corner crossings
================

Signoff holds every row at tt, ss_cold and ff_hot.
Before the corners count as closed, the shortest benches of every block were also run once, outside CI, at the crossings that the specification's ranges allow: slow and hot at low supply, fast and hot at low supply, fast and cold at high supply, the mixed corners sf and fs, and passives at the opposite extreme of the transistors.
Each run used ``python3 scripts/crossing.py BENCH CROSSING`` on 2026-12-24, on the schematic.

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

The power-down column is the supply_off bench at the crossing's own temperature. It averages the current from 15 us to 20 us after start, so at -20 C it includes the slow discharge of nodes that settle only by leakage.

The slowest settling is at ss, 85 C and 3.0 V, where the unity-gain frequency falls to 1.04 MHz.
The lowest phase margin is at ff, -20 C and 3.6 V, where it rises to 1.84 MHz.

Two operating points were also run at crossings with decks that signoff does not hold.
With 1 V across the inputs of a saturated preamplifier, the starved cascode branch carries 0.159 uA to 0.177 uA at ss_cold, sf and fs (both ends of supply and temperature) and ff_hot, against the 0.1 uA that the design review asks for (benches/branches.sp).
At the median input the clamps leak at most 0.36 nA into the preamplifier output at tt, ss_cold, ff_hot, fs_hot_high and sf_hot_high, against 1 nA, and the saturated outputs rest 0.26 V to 0.30 V below and 0.22 V to 0.29 V above VR (benches/clamps.sp).
The enable inverters, the series switch and the park switches see at most 3.6 V across the gate oxide at ff_hot, in both EN states (benches/gates.sp).
