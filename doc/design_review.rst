Design review
=============

The plan was reviewed before design by hand calculation, and a second reading added one case.
The first whole circuit was then read as netlists and benches, which added five cases, and the drawn core, the model and a revised plan were reviewed in turn.
Five rows come from the review of the benches against the five-corner lock, five from the review of the revised plan's clamp references and speed, the ones after them from an independent review of the reshaped references, three from a review of the model, one from the review of the plan to draw the selector as a column strip, two from the review of the loop's measurement and the hand-over's yield, four from an independent review of the zero under each C1 and of the reference follower's resizing, and the last one from a reading of the loop bench's states.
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
     - The clamp shortens the crossing to C1 times the clamp distance over gm1 times the landing. The first plan also held the settling row only for inputs at least 20 mV apart; that floor is withdrawn (see the hand-over rows below).
     - settle bench, cases 5 to 8 (20 mV and 50 mV landings, both directions) and cases 11 to 24 (1 mV to 10 mV), every corner. The hand-over time against landing from 1 mV to 50 mV is recorded outside CI by ``make handover`` and plotted in the datasheet.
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
     - Input pair of 20 um2, weak-inversion mirror of 20 um2 (40 um2 until C1 was reduced and the mirror pole had to rise), strong-inversion sinks (W/L of 0.1 over 40 um2).
     - offset bench, 30 samples at tt (2.07 mV), and the model bench's runs of each device group, 30 fixed seeds each, at tt (2.91 mV in root sum of squares), signoff run of 2026-12-24 on commit 086733e.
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
     - The lower clamp is an NMOS pair comparing V_k with VRL, 0.24 V to 0.29 V below VR, whose reference side drives a PMOS mirror into V_k (6:1 at first, 3:1 with a 0.125 uA tail since the core was extracted). No clamp gate goes above VR.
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
     - None needed. The loop bench prints the lower clamp's phase margin, taken where the input pair is fully switched, and the overshoot of a 0.3 V step into each clamp. With the core extracted, the 3:1 mirror and the 8:1 pair, the lower clamp keeps 72.7 degrees or more at the five corners, and its step passes the rest level by 27.7 % or less while the clamp turns on (signoff run of 2026-12-25 on commit b73d6d9); at the corner crossings, run outside CI on the extracted core of commit 086733e, it keeps 72.6 degrees and overshoots by 16.0 % at most.
     - loop bench at every corner (lower_clamp_pm_deg, lower_clamp_overshoot_pct, upper_clamp_overshoot_pct), figures in the datasheet
   * - The core's schematics carry estimated wire loads (CW capacitors) that would double-count the wiring once the extraction replaces them, and LVS refuses them as ideal elements.
     - moderate
     - The CW capacitors left baomedi_preamp, baomedi_rank and baomedi_core when the core was drawn. Estimated loads stay on the top-level nets that no drawn cell holds (VR, VOUT and the bias lines).
     - tests/test_cells.py: the drawn cells hold no wiring capacitor, and the top level keeps one on each undrawn net. LVS of baomedi_core in signoff/baomedi_core.toml.
   * - The settling row sets no least separation, but the bench held only landings of 20 mV and more. A non-median input that lands 3 mV to 10 mV from the old output took up to 7.4 us (upper clamp, ff_hot) on the extracted core, and flat image regions make such landings common.
     - serious
     - The floor is withdrawn. The clamps were moved and the unity-gain frequency raised in three recorded attempts (design notes, hand-over landings), which brought the worst landing to 3.41 us, 3.68 us and 3.81 us at tt, ss_cold and ff_hot with the bench's bias 6 % high. At the stated bias, with the wells modelled, it was 3.52 us, 3.78 us, 4.05 us, 5.28 us and 4.78 us at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs (signoff run of commit b56f1c5); with the clamp references that track the median output and C1 of 0.19 pF (design notes) it is 2.31 us, 2.04 us, 2.86 us, 3.07 us and 3.32 us (signoff run of 2026-12-25 on commit b73d6d9).
     - settle bench, landings of 1, 2.5, 3, 4, 5, 6 and 10 mV leaving both clamps, both edges, every corner, with the peak error of each; ``make handover`` from 1 mV to 50 mV near both ends and mid-range at the five corners (outside CI); corner crossings in crossings.rst
   * - The loop bench reused its measurement names over the states, so a state whose loop gain never crosses 0 dB kept the previous state's figures.
     - moderate
     - Each state has its own measurement names, every measurement is preset to a value no result can take and checked, and a failed one ends the deck with an error before any figure is printed.
     - loop bench. Copies with one state's loop gain below 0 dB, an unreachable pole threshold and a clamp measurement past the transient each ended the run with an error at tt, and the phase-margin row was reported as not measured (run outside CI on 2026-12-24)
   * - The noise bench echoed an error for an operating point off the median and still printed the noise figure.
     - moderate
     - The deck quits with an error in that case, as the loop bench does.
     - noise bench. A copy with VB at 1.6 V (output at 1.50 V) ended with an error and printed no figure (run outside CI on 2026-12-24)
   * - The noise row integrates to 1 MHz, inside the loop's peaking, while the ADC samples the noise up to the follower's bandwidth.
     - minor
     - The noise bench also prints the output noise from 1 Hz to 100 MHz (noise_full_uv), and the datasheet gives it for the ADC's noise budget.
     - noise bench at every corner: 596 uV, 517 uV and 691 uV at tt, ss_cold and ff_hot (signoff run on commit 086733e)
   * - The documents named a commit for figures that a later commit had changed, and a 15 us error50 figure had no deck.
     - minor
     - Each figure names the run and commit that made it. The 15 us sentence was removed.
     - read again for this release
   * - A clamp at its leakage budget still leaves a crawl of s ln(landing / e_leak) on gm1 times the landing, and a clamp farther than its budget (the upper clamp, 0.21 V to 0.32 V) crawls its whole distance. The worst landing lies near 4 mV to 6 mV.
     - serious
     - The upper clamp is driven by its source (slope U_T), in an n-well on P, a copy of VR made by a diode at the follower's current density, and leaks a set fraction of its replica's 62 nA at the median. The lower clamp was moved closer, and C1 went from 0.33 pF to 0.27 pF and later to 0.19 pF. With one median input the clamps now leak 0.25 nA to 0.65 nA (lower) and 0.15 nA to 0.41 nA (upper) at the five corners (make clamps on commit b73d6d9).
     - settle bench, landings of 2.2, 2.5, 3, 4, 5, 6 and 10 mV at both clamps, every corner; settle and loop benches print the clamp currents at the median at every corner; ``make clamps`` outside CI
   * - The accuracy table summed to 1.04 mV at tt and 1.11 mV at 85 C once 1 nA of clamp leakage was counted through gm1.
     - moderate
     - Clamp leakage 0.41 mV and folded-cascode systematic offset 0.35 mV, 0.96 mV in all. Both clamps were pulled back by a factor of two in leakage when two equal inputs at the ends of the range left 1.45 mV.
     - error50 and error20 at every corner (0.55 mV and 0.51 mV at worst); the static error printed by settle (0.91 mV at worst, two inputs equal at 0.70 V at ff_hot) and wake (0.19 mV), signoff run of commit b73d6d9; crossings.rst lists 1.33 mV and 1.40 mV at two hot crossings at 3.0 V on commit 086733e, listed in signoff/pending
   * - A clamp enabled only once its rank pair has switched buys about 12 % of hand-over time at best.
     - moderate
     - Not used. The clamps are always on.
     - none needed
   * - An output current boosted at 3 mV to 5 mV of overdrive doubles the loop's crossover in the last millivolts and costs about 27 degrees.
     - moderate
     - No boost is used, so the small-signal pole table holds at every landing.
     - loop bench at every corner; settle bench's peak error of each landing
   * - The three signoff corners missed the slowest point of the specification's range (ss, 3.0 V, 85 C, wcs passives), where the corner crossings had found 5.14 us of settling.
     - serious
     - The lock holds five corners: tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs. The settling row missed at ff_hot, ss_hot and ff_hot_wcs until the clamp references were reshaped and C1 reduced (rows below).
     - every row at the five corners in CI (signoff run of commit b56f1c5: 5.28 us at ss_hot, 4.78 us at ff_hot_wcs, 4.05 us at ff_hot; of commit b73d6d9: 3.07 us, 3.32 us, 2.86 us)
   * - The benches fed IBIAS from 0.5 uA in parallel with a 100 MOhm return to VDD, so the pin took 0.5 uA plus (VDD - V_IBIAS)/100 MOhm, 530 nA at ff_hot, and the signed-off 3.81 us at ff_hot rested on 6 % of extra bias.
     - serious
     - The bench generator delivers exactly 0.5 uA while EN is high, and its 100 MOhm is switched in only while EN is low (benches/fixture.sp; wake.sp and loop.sp build the same generator). Settle and wake are recorded at 0.45 uA and 0.55 uA.
     - settle, wake and loop at the five corners; ``make bias-sensitivity`` at tt and ss_hot (outside CI, datasheet's bias sensitivity); tests/test_benches.py checks that every bench's generator is switched this way
   * - The upper clamp XMCU is 0.3 um by 1 um, so its threshold sigma is about 8 mV, and the settling row is judged at nominal matching only.
     - serious
     - Not fixed: the reshaped references made it worse (see the independent review's rows below), and signoff/pending lists the clamps' sensitivity to mismatch. The hand-over under mismatch is kept as a make target and a datasheet record.
     - ``make handover-mismatch`` (benches/handover_mismatch.toml, outside CI): landings of 3 to 6 mV from both clamps at tt, 16 fixed-seed samples, each settled to its own final value; 2.42 us to 4.06 us with 1 of 16 above 4 us on commit b56f1c5, and 1.58 us to 3.02 us with none above 4 us on commit b73d6d9, whose nominal settling is faster
   * - No simulated netlist carried the n-well junction of the wells on P (clamp and replica wells) or on each input pair's tail: the kit's Magic extraction leaves well capacitance to be done and the MOS models have no well diode.
     - serious
     - P and the three tail wells TP1 to TP3 are ports of the core, and the top level's baomedi_loads gives each the kit's deep n-well diode ddnwpsub at its drawn area and perimeter, named as an estimate. The clamp wells are drawn to their devices, so the well on P is 168 um2 and 100 um of edge (with the replica of six 6 um fingers), and each tail well 197 um2 and 58 um.
     - settle cases 1 and 2 and wake at every corner with the wells modelled (datasheet); ``make wells`` and CI compare the modelled junctions with the drawn wells (scripts/wells.py, tests/test_wells.py)
   * - The loop bench rebuilt the top level without its wire loads (CWVR, CWVOUT and the bias lines), so the phase margin and the VR pole were measured on a lighter circuit than the selector.
     - minor
     - The loop bench instantiates the top level's baomedi_loads, with the well junctions, on each of its copies of the selector.
     - loop bench at the five corners: 53.4 deg in the lowest of its states (ff_hot)
   * - The median output sits 3 mV to 27 mV below VR over level and corner, while the clamps were referred to VR, and the references' own shifters drifted with the level (P - VR fell 21 mV and VR - VRL rose 16 mV over the range at ss_hot), so the median's clamp leakage spread from 0.02 nA to 0.66 nA and the slowest landings crawled up to 0.21 V.
     - serious
     - The references still come from a follower on VR, but the shapes of the follower and its diodes are chosen so that P - VR rises and VR - VRL falls with the level by about what the median output gains on VR, and the lower clamp is an 8:1 pair, so n U_T ln 8 of its distance is a ratio. No replica of the median pair was built. The clamp currents at the median now spread 2.6 to 2.7 times over level and corner (0.25 nA to 0.65 nA lower, 0.15 nA to 0.41 nA upper), not within the factor of 2 aimed for, and signoff/pending lists that spread.
     - ``make clamps`` (benches/clamps.sp at the five corners, V_k - VR of the median and both clamp currents at medians of 0.75 V, 1.2 V and 1.65 V); settle and loop print the clamp currents at the median at every corner
   * - The plan's current table summed to 5.3 uA against the 7.39 uA measured, so its route to a higher f_u was priced wrong.
     - serious
     - The table is rebuilt from the landed branches (datasheet, current budget). f_u was raised mainly through C1 (0.27 pF to 0.19 pF), with the rank tails raised to 0.5 uA and the I_SUM units to two PMOS units each to keep the VR pole in ratio. A follower sink raised to 1.25 uA lost the operating point at ss_cold (design notes), so it stays at 1 uA. The bias lines' 1.0 uA was not touched.
     - supply at tt, 7.44 uA; loop at the five corners, 52.6 degrees at worst (ff_hot), signoff run of commit b73d6d9
   * - A catch that acts on the output's position alone would hold a non-median neighbour 20 mV away near the median level.
     - serious
     - No catch is used; the reshaped references and C1 reach the settling row without one.
     - none needed while no catch is built
   * - P was driven by a 62 nA branch into its modelled well and lagged VR in every large step and at wake-up.
     - serious
     - The P branch is 1.5 PMOS units (0.19 uA) less the replica's 62 nA, about 0.12 uA net into about 115 fF (about 1 V/us), and XMF3 is two fingers at the same density. During the 1 V step of all three inputs at ss_hot, VR rises at 0.73 V/us and P follows at 0.71 V/us, lagging 110 mV at most (scratch bench, extracted core, not kept).
     - wake and the large-step settle cases at every corner with the wells modelled (settle cases 1 and 2: 2.36 us at worst, wake 6.06 us at worst, signoff run of commit b73d6d9)
   * - With each clamp at its budget the crawl formula put the slowest landing near the 2 mV band edge.
     - moderate
     - The landings were swept from 2.2 mV to 10 mV in 0.5 mV steps at ss_hot after the clamps were set (``make handover-fine``), and a 2.2 mV landing from both clamps was added to the settle bench. The slowest landing stays at 6 mV to 7 mV, and 2.2 mV to 3.2 mV take 0.53 us or less.
     - ``make handover-fine`` at ss_hot (run of commit b73d6d9); settle bench cases 12 and 20 at every corner
   * - Independent review of the reshaped references: the reference follower XMF1 (0.45 um by 1 um, about 10 mV of threshold sigma) moves P and VRL together, so one clamp of every die is farther than nominal, and the lower clamp's reference finger XMLB (1 um by 1 um) adds about 7 mV; the clamp positions now carry about 12 mV of sigma against 5 mV to 8 mV before, each sigma about 0.26 us on a 6 mV landing at 1.31 MHz by hand.
     - serious
     - Not fixed. A larger XMF1 at the same density (longer L) loses the drift tracking that the L = 1 um shape gives (shifter bench, design notes); the fix is open and signoff/pending lists it.
     - ``make handover-mismatch`` at tt and at ss_hot (records in the datasheet)
   * - Independent review: two inputs equal at 0.70 V with the third at 0.80 V leave 1.02 mV of static error at ff_hot in a DC operating point (schematic), because each clamp is budgeted for one median input and two equal inputs move both outputs n U_T ln 3 toward a clamp.
     - moderate
     - Not fixed; signoff/pending lists it. The settle bench reads 0.91 mV for the same case 13.9 us after the edge.
     - a DC operating point of two equal inputs at both ends of the range at every corner, not yet a bench of the project
   * - Independent review: the pole table no longer holds at the raised f_u. The follower pole is 3.7 to 3.8 times f_u against 5, the VR pole 3.9 to 4.4 times against 5.5, and at ff, -20 C, 3.6 V with bcs passives the phase margin is 51.3 degrees at 2.28 MHz.
     - moderate
     - Accepted with the margin recorded: every corner and crossing keeps 51.3 degrees or more, and on the drawn strip 50.8 degrees or more (signoff run and crossings of commit c1f206c). A follower sink raised to 1.25 uA lost the operating point at ss_cold (design notes).
     - loop at the five corners in CI; loop at the seven crossings (crossings.rst, commits b73d6d9 and c1f206c)
   * - Independent review: P and VRL lag VR in 1 V steps. P rises at 0.71 V/us behind VR's 0.73 V/us (110 mV behind at most) and ends up to 274 mV above VR in a fall; VRL, charged by 62 nA, comes up to 40 mV above VR in a fall, so the lower clamps pull for a moment on the falling median output.
     - minor
     - Not fixed; the large-step settle cases and the wake-up meet their rows with margin (2.36 us and 6.06 us at worst).
     - settle cases 1 and 2 and wake at every corner; a scratch slew bench at ss_hot (not kept)
   * - Independent review: XMF1 at L = 1 um carries drain-induced barrier lowering, so at ff, 85 C the supply moving from 3.0 V to 3.6 V raises P - VR by 7.9 mV and lowers VR - VRL by 6.9 mV; the clamps bench sees ss only at 3.0 V and ff only at 3.6 V.
     - minor
     - Not fixed. The crossings at ff, 85 C, 3.0 V and sf and fs at 85 C, 3.6 V meet the settling row (2.32 us, 2.80 us and 3.00 us).
     - settle at the crossings (crossings.rst, commit b73d6d9)
   * - Independent review: the lower clamp overshoots 18 % to 28 % at the corners and 40 % at ff, -20 C, 3.6 V with the 8:1 pair, against 10 % to 15 % before.
     - minor
     - Recorded; the clamp's small-signal phase margin stays above 71 degrees. On the strip the overshoot is 33 % to 45 % at the corners and the margin above 72 degrees (signoff run of commit c1f206c).
     - loop bench's lower_clamp_overshoot_pct at the corners and crossings
   * - The model's preamplifier gain was a secant drawn through the operating point of the whole closed loop, so its needed level equalled that point and its offset was the input difference at which the transistors settled: its agreement of 0.00001 mV held by construction, and it could predict no input set whose loop it had not simulated.
     - serious
     - The preamplifier, the rank stage and the follower are benched alone at the run's corner (model/preamp.sp, model/rank.sp, model/follower.sp), the preamplifier and the rank stage in the core as the run's netlist holds it, with their inner nets held by sources. The model solves the loop from their tables (datasheet, Model), and no operating point of the whole selector enters a parameter.
     - model bench at tt in CI, on the error50 and error20 sets and 40 fixed-seed random triples: the model agrees within 0.0004 mV (``make model-records`` on commit 50ed4b5); at ff_hot also within 0.0004 mV (the model bench's records, commit 79bf5c4, outside CI, extracted core; datasheet, Model). At ss_cold the bench has not finished: its preamplifier bench crawls there, and signoff/pending lists it
   * - The agreement row alone cannot tell a model from no model: a model that returns the median of the inputs agrees within 1 mV on every set, and so does one with its offset's sign swapped.
     - serious
     - The model bench prints null_agreement_mv and swapped_agreement_mv beside agreement_mv and ends with an error when the model misses a tenth of the null model's disagreement, a bar that both of those models miss. The model's hand-over time is printed beside it for landings of 3, 5 and 10 mV.
     - model bench (null model 0.128 mV and swapped model 0.256 mV at tt, 0.361 mV and 0.722 mV at ff_hot); tests/test_model.py on the 53 sets of a tt run (tests/cases/model_agreement.json); the hand-over comparison in the datasheet, which shows the model slower than the transistors on a rise from the lower clamp
   * - A preamplifier benched with its clamp gates on fixed sources shows a gain of about 96, because the clamps' leakage conductance swamps its output conductance; in the loop the clamp references follow VR.
     - serious
     - model/preamp.sp drives VR from a source, so the core's own reference followers make the clamp gates from VR, and takes the output current against u = V_k - VR and the level. The static error is read where the median output sits at the rank stage's distance u from VR, so the leakage at that distance enters as an offset, not as a gain.
     - model bench at tt in CI; the model bench's records at ff_hot (commit 79bf5c4, outside CI); not yet at ss_cold (signoff/pending)
   * - In a strip of at most 20 um the core runs long, so VR, VOUT and VFB cross 100 um to 150 um between blocks, which would add 15 fF to 30 fF to VR against its 50 fF budget and bring the VR pole to about 4.4 f_u; that wiring lies in no block's extraction, and the whole-selector configuration holds only the error row.
     - serious
     - The strip is 522 um long, the core 456 um. Every net between blocks runs on a lane that the blocks themselves draw, so the blocks' extractions carry it, and the top level's loads take the rest from the assembly's extraction (``make wire-loads`` on commit c1f206c: 0.05 fF on VR, 0.27 fF on VOUT, 90 fF and 93 fF on the IBIAS and EN rails). VR carries 28 fF of wiring in the core and lies beside no moving lane, VOUT beside no bias line, and each preamplifier output's MIM is cut by its lane's wiring (design notes). The VR pole is 5.7 MHz to 8.1 MHz, 4.2 to 4.6 times f_u, and the phase margin 52.0 deg at worst (signoff run of signoff/baomedi.toml, commit c1f206c).
     - whole_median_error_50mv (signoff/baomedi_whole.toml, every corner, in CI); the loop taken from the closed loop, settle and wake on the whole strip extracted in one piece at the five corners (``make whole`` on commit c1f206c, outside CI), recorded in the datasheet beside the same benches on the blocks extracted apart (Whole strip)
   * - The loop bench broke the loop with a series voltage source between VOUT and VFB alone, which holds only while the follower's output impedance (about 40 kOhm) is small against the VFB load near the crossover, and on the strip it is not. Middlebrook's general method gave 49.6, 50.0, 48.9, 51.1 and 50.5 deg at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs and 47.8 deg at ff, -20 C, 3.6 V, bcs, against the bench's 52.4 to 53.8 deg, so the row failed at three corners.
     - serious
     - The loop bench takes every state by the general method and prints the voltage-only figure beside it. A 142 kOhm rhigh resistor in series with each C1 puts a zero near 4 f_u. The lowest of the loop bench's states is 53.5 deg at ff_hot and 53.4 deg at the crossings (sf, 85 C, 3.6 V, bcs), against the 53 deg the plan aims at.
     - loop bench at the five corners in CI; tests/test_loop_method.py on five loops of known gain; the loop bench at the seven crossings (``python3 scripts/crossing.py benches/loop.sp`` with every block extracted, this commit, outside CI: 53.4 deg to 63.1 deg); loop_closed, written from the top cell, reads 1.1 deg to 1.4 deg lower at every corner, and a second break between the rank stage and the follower agrees with the VFB break within 0.3 deg (design notes)
   * - The hand-over had almost no margin under mismatch or bias error, and the settling row was judged at nominal matching only. At ff_hot_wcs, 32 samples of the 3 mV to 6 mV landings from the upper clamp put mean plus 3 sigma near 4.7 us; at nominal matching a 6 mV landing took 3.94 us with IBIAS at 0.45 uA. XMF1, XMLB and XMCU, which set the clamp positions, are 0.3 um2 to 1 um2.
     - serious
     - Not met. The settling_mismatch row (16 samples at ff_hot_wcs, mean plus 3 sigma at most 4 us) runs in CI and gives 4.53 us. Each clamp-setting device was shifted alone to find its weight, and three attempts were recorded (XMF1 as a series pair, a wider upper clamp, smaller MIMs), none kept; the spread comes mostly from the preamplifiers' input offsets, which move a landing across the whole sweep (design notes, Hand-over under mismatch). The row and the bias tolerance, 0.46 uA to 0.53 uA against the 10 % asked, are open in signoff/pending.
     - settling_mismatch in CI; ``make handover-mismatch`` at tt and ss_hot and ``make bias-sensitivity`` at ss_hot and ff_hot_wcs on the extracted blocks, this commit, outside CI (datasheet)
   * - Independent review of the zero and of XMF1 made two 1.35 um by 1 um devices in series: the pair moved VR - VRL and P - VR by 4 mV to 6 mV at ss_hot against the single device, cost 2 dB of DC loop gain at every corner and 0.7 deg of phase margin at ff_hot, and slowed the 3 mV to 6 mV landings at ss_hot from 3.22 us to 3.47 us at nominal matching, while it did not lower the settling_mismatch figure.
     - moderate
     - XMF1 is back at one 0.45 um by 1 um device, and the pair is kept as attempt 1 in the design notes.
     - loop, settle and handover_mismatch on the extracted blocks (signoff sim of this commit); the review's own copies of the netlists (not kept)
   * - Independent review: with the resistor counted whole, gm1 R is 0.58 at ss_cold against the 0.5 the plan allows.
     - minor
     - Accepted. The review found no flat region in the loop gain, a gain margin of 14.7 dB or more at ff_hot and 15.3 dB at ss_cold and a loop gain of -12 dB at 3 f_u, and the flat gain counted with the MIM's share of C1 is 0.38 at ss_cold (design notes).
     - the review's loop runs with gain margin on copies of the loop bench (not kept); the loop bench's phase margin in CI
   * - Independent review: when EN falls, the park switch empties V_k faster than the MIM's R C, and Z_k, the node between each MIM and its resistor, swings to -1.6 V to -2.0 V for about 0.1 us at ff_hot_wcs, 3.6 V.
     - minor
     - Not changed. Only the MIM's bottom plate and the rhigh body sit on Z_k, over the substrate, so no junction conducts; the voltage that the kit allows across rhigh to the substrate was not checked, and no bench drops EN from the active state.
     - the review's EN-drop transient on a copy of the netlist (not kept)
   * - Independent review: the zero costs 0.03 us to 0.04 us of hand-over time at nominal matching and 0.02 us to 0.08 us a sample under mismatch.
     - minor
     - Accepted; the settling figures of the datasheet are those of the circuit with the zero.
     - settle in CI
   * - The loop bench never puts the median on VIN1's preamplifier, where the extracted blocks keep several degrees less margin: none to spare at ff_hot.
     - moderate
     - Stated in the documents and in signoff/pending; the schematic meets the row.
     - no bench of the project
