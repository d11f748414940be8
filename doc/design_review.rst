Design review
=============

The plan was reviewed before design by hand calculation, and a second reading added one case.
The first whole circuit was then read as netlists and benches, which added the last five cases.
Each failing case is kept below with its severity, the fix now in the circuit, and the bench or run that covers it.
Where a case is not covered yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A non-median preamplifier saturated at its rail travels 2.2 V to 2.4 V to VR when its input becomes the median (VIN1 = 1.6 V, VIN2 = 1.7 V, VIN3 from 1.7 V to 0.7 V at ss_cold), which misses 4 us. The falling mirror fails at ff_hot.
     - serious
     - Every preamplifier output is clamped near VR by clamps referenced to VR, whose current returns to the rails.
     - settle bench, cases 3 and 4, both edges, every corner
   * - A hand-over that lands close to the old output crawls (about 20 us for a 10 mV landing without a clamp).
     - serious
     - The clamp shortens the crossing to C1 times the clamp distance over gm1 times the landing. The settling row is held for inputs at least 20 mV apart before and after the step.
     - settle bench, cases 5 to 8 (20 mV and 50 mV landings, both directions), every corner. The hand-over time against landing from 3 mV to 50 mV is recorded outside CI by ``make handover`` and plotted in the datasheet.
   * - The first phase budget treated VR as a diode node and left out the PMOS mirror and folding nodes, about 42 to 50 degrees at ff_hot.
     - serious
     - Lags budgeted to 35 degrees or less: VR pole at 5.5 f_u or more, follower pole at 5 f_u or more, mirror pole at 3.5 f_u or more.
     - loop bench at every corner, printing the VR, VOUT and mirror pole frequencies
   * - Folding sinks equal to the tail leave one cascode branch empty in a saturated preamplifier, which slows recovery.
     - moderate
     - Sinks of 0.375 uA against a 0.25 uA tail (1.5 times).
     - benches/branches.sp, run outside CI on the schematic at ss_cold, sf, fs and ff_hot (corner crossings, 2026-12-24): the starved branch keeps 0.128 uA or more.
   * - Random offset undercounted with 10 um2 weak-inversion sinks, loads and inputs (7.5 mV).
     - moderate
     - Input pair of 20 um2, weak-inversion mirror of 40 um2, strong-inversion sinks (W/L of 0.1 over 40 um2).
     - offset bench, 30 samples at tt (2.64 mV), and the model bench's runs of each device group, 30 fixed seeds each, at tt (2.99 mV in root sum of squares, CI run of 2026-12-24).
   * - One offset sample per level with equal inputs prints the sigma of a median of three offsets and could pass a 5 mV design.
     - serious
     - Each sample prints VOUT minus VIN2 with VIN1 = 0.9 V, VIN2 = 1.2 V and VIN3 = 1.5 V.
     - offset bench
   * - A static error of 2.5 mV, legal for the error rows, makes the 2 mV wake-up and settling windows unreachable.
     - moderate
     - Static error budgeted at 1 mV at every corner. The wake and settle benches measure to the median of the inputs and print the final static error.
     - wake and settle benches, every corner
   * - The folding-sink gate line carried about 2 pF from 0.5 uA, so wake-up took 8 to 10 us.
     - moderate
     - A separate diode line for the folding sinks, and sinks of 40 um2 (about 0.7 pF on the line).
     - wake bench with every input at 1.7 V, every corner
   * - In power-down the generator's 100 MOhm to VDD lands on an IBIAS pin parked at VSS (33 nA).
     - moderate
     - A series switch opens the pin from the NMOS diode, so the pin floats to the generator's rail.
     - supply_off bench at tt and 85 C, I(VDD) and I(IBIAS) printed apart, and outside CI at every hot crossing on the extracted core (0.62 nA at most, at ff, 3.6 V, 85 C with wcs passives; corner crossings, 2026-12-24).
   * - Rail-driven gates see up to 3.6 V against the kit's 3.3 V rating.
     - moderate
     - L of 0.6 um (NMOS) and 0.5 um (PMOS) or more on every gate driven by EN, PD or PD_B. The 0.3 V excess is a reliability exception of the datasheet.
     - tests/test_cells.py checks the lengths. benches/gates.sp, run outside CI on the schematic at ff_hot (2026-12-24), gives 3.6 V as the largest gate-oxide voltage in both EN states (corner crossings).
   * - With the input pair's n-well on VDD the tail keeps 0.35 V at VIN = 1.7 V, ss_cold and 3.0 V.
     - moderate
     - The input pair's n-well is tied to its tail node.
     - error50 (median at 1.65 V) and function (high level) at ss_cold
   * - The lower clamp as an NMOS follower needs a gate above VDD at high outputs (ss, 3.0 V, -20 C, VR near 2.5 V), so V1 rests near 1.85 V and the step of VIN1 from 0.7 V to 1.7 V with VIN2 = 1.66 V and VIN3 = 1.68 V takes over 4 us.
     - serious
     - The lower clamp is an NMOS pair comparing V_k with VRL = VR - 0.28 V, whose reference side drives a PMOS mirror into V_k (6:1 at first, 3:1 with a 0.125 uA tail since the core was extracted). No clamp gate goes above VR + 0.2 V.
     - settle bench, case 9 and its mirror, case 10, every corner
   * - The follower's isolbox is written as (VSS, VDD, VOUT) against the kit's terminal order (isosub, NWell, bn), so the isolated p-well sits on VSS and VOUT carries the substrate junction. A drawn follower would fail LVS.
     - serious
     - XISO VOUT VDD VSS, which lowers the output pole by 7 % at tt.
     - loop and settle at tt before and after (design notes), LVS once the follower is drawn
   * - In power-down the tails, folding nodes, mirror sources, stack midpoints and the lower clamp tail have no DC path, and the wake bench's power-down operating point converges only through ngspice's transient fallback.
     - serious
     - A park device on every such node (preamplifier XMP4 to XMP9, rank XMP5 to XMP10, bias XMP6 to XMP8).
     - wake and supply_off at tt, ss_cold and ff_hot, whose logs show no gmin stepping, source stepping or transient operating point. The levels are listed in power_down.rst.
   * - The loop bench reports a state that settles off the median but still prints pm_deg, so a broken operating point would pass the phase-margin row on a meaningless figure.
     - moderate
     - A state off the median, or a clamp step that moves the output off the median, ends the deck with an error before any figure is printed, so the row fails as not measured.
     - loop bench. Moving state 4 to a median of 0.8 V against the expected 0.75 V, and stepping state 2 up instead of down, each failed the row at tt.
   * - The lower clamp (NMOS pair against VRL, PMOS mirror into V_k) is a local feedback loop whose stability is not shown.
     - moderate
     - None needed. The loop bench prints the lower clamp's phase margin, taken where the input pair is fully switched, and the overshoot of a 0.3 V step into each clamp. With the core extracted and the 3:1 mirror, the lower clamp keeps 77 degrees or more at tt, ss_cold and ff_hot, and its step passes the rest level by 10 % or less while the clamp turns on (signoff run of 2026-12-24); at the corner crossings, run outside CI on the extracted core, it keeps 75.8 degrees and overshoots by 11.4 % at most.
     - loop bench at every corner (lower_clamp_pm_deg, lower_clamp_overshoot_pct, upper_clamp_overshoot_pct), figures in the datasheet
   * - The core's schematics carry estimated wire loads (CW capacitors) that would double-count the wiring once the extraction replaces them, and LVS refuses them as ideal elements.
     - moderate
     - The CW capacitors left baomedi_preamp, baomedi_rank and baomedi_core when the core was drawn. Estimated loads stay on the top-level nets that no drawn cell holds (VR, VOUT and the bias lines).
     - tests/test_cells.py: the drawn cells hold no wiring capacitor, and the top level keeps one on each undrawn net. LVS of baomedi_core in signoff/baomedi_core.toml.
