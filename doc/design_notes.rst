Design notes
============

Each failure met while designing the selector is kept here with its cause and fix.
The figures come from ``signoff sim`` runs of the benches named in each note, on the circuit as it stood before the fix and, where a note gives both, after it.
They are schematic figures unless the note says that the core was extracted, in which case the bias, enable and follower blocks were still schematics; the notes from Output lane beside the bias lines on come from the strip, with every block drawn and extracted.

Folding sinks in triode
-----------------------

The first cascode gate line put the folding nodes at 0.26 V, where the two-segment sink stack (W/L of 0.1, 0.375 uA) is in triode.
The loop bench then gave about 70 dB of loop gain at tt.
The NCAS diode was made of three 10 um segments of W = 0.3 um, which lifts the folding nodes to about 0.44 V and the loop gain to 80 dB.

PMOS mirror at the edge of saturation
-------------------------------------

A PMOS unit (W/L of 0.5) as the PCAS diode left only 0.11 V across the weak-inversion mirror, whose output conductance then limited the gain.
The PCAS diode is now a dense device (W = 1 um, L = 10 um), which leaves about 0.3 V across the mirror.

Lower clamp leaking through the rank offset
-------------------------------------------

With rank pairs of L = 0.5 um, drain-induced barrier lowering in the input half (drain at VDD) against the diode half (drain at VR) settled the median preamplifier output 36 mV below VR.
The lower clamp, referenced to VR, then sat 36 mV closer to its threshold at the median input and leaked 0.9 nA at ff_hot.
Because the body effect of the dense follower and the wide diode in the VRL reference differ, VRL tracks VR with a gain a few percent below one, so that leakage varied with the output level and loaded the preamplifier.
The loop gain fell to 62 dB at ff_hot (low end of the range, two equal inputs).
The rank pairs now use L = 1 um, which brought the worst loop gain at ff_hot to 68 dB with 60 degrees of phase margin.

Follower pole under voltage injection
-------------------------------------

The first loop bench took the follower pole from VOUT over VR during the Middlebrook injection.
Above a few megahertz the injected voltage reaches VOUT through the feedback capacitance, so the ratio rose instead of falling and no -3 dB point existed.
The bench now drives an AC current into VR with the loop closed and the injection off, and reads the follower pole from VOUT over VR.

Benches with several selectors in one deck
------------------------------------------

The first transient benches placed one selector for each case in a single deck.
At sf, 3.0 V and -20 C the settle deck with ten selectors had not finished after 14 minutes, while each case alone took under 10 s, because one ringing selector set the time step for all of them.
The same decks needed ngspice's transient fallback for their first operating point at ss_cold.
Every transient bench now simulates one selector and steps through its cases with alterparam and reset, and the DC iteration limit is raised to 500 (itl1), after which every active operating point converges directly.

Power-down operating point
--------------------------

In power-down the tails, folding nodes, mirror sources, stack midpoints and the lower clamp tail had no DC path, because every device on them was off.
The wake bench's first operating point then failed through gmin stepping and source stepping and was reached only by ngspice's transient operating point, in three of its four runs at tt (the wake deck run at tt through scripts/crossing.py on the cells before the fix).
Such a start can leave nodes unsettled, and the specification asks for every node parked at a defined level.
A park device was added on each such node:

- preamplifier: T, E1 and E2 to VDD (XMP4 to XMP6), S1, S2 and CT to VSS (XMP7 to XMP9). The input pair is on with T at VDD, so it holds F1 and F2 at T.
- rank stage: T1, T2, T3, S, SP1 and SP2 to VSS (XMP5 to XMP10).
- bias: SF, SC1 and SC2 to VSS (XMP6 to XMP8).

The power-down operating point now converges directly.
The logs of the wake and supply_off benches at tt, ss_cold and ff_hot (``signoff sim`` on the schematic) show no gmin stepping, no source stepping and no transient operating point.
The wake-up at tt moved from 7.05 us to 7.12 us, and the power-down current at tt and 85 C is 0.22 nA.
The active operating points of the loop, settle and supply benches still pass through dynamic gmin stepping, which completes, as they did before the fix.

Isolated well of the follower
-----------------------------

The follower's isolbox was written as (VSS, VDD, VOUT), while the kit's terminal order is (isosub, NWell, bn).
The isolated p-well junction therefore sat between VSS and VDD, and VOUT carried the deep n-well's junction to the substrate instead of the p-well's own junction.
A drawn follower would also fail LVS against that netlist.
The instance is now ``XISO VOUT VDD VSS``.
Both versions were simulated at tt with ``signoff sim`` on the schematic, with the park devices above already in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - (VSS, VDD, VOUT)
     - (VOUT, VDD, VSS)
   * - phase margin, worst state
     - 59.2 deg
     - 58.5 deg
   * - follower (VOUT) pole
     - 7.34 MHz
     - 6.83 MHz
   * - VR pole
     - 6.62 MHz
     - 6.51 MHz
   * - settling, worst case
     - 2.269 us
     - 2.268 us

The p-well junction of this 12 um well holds about 110 fF at zero bias in the kit's model, against about 30 fF for the substrate junction it replaces, so the output pole moved down by 7 % and the phase margin lost 0.7 degrees.
The settling time did not change.

Inline comments hid devices from the netlist rules
--------------------------------------------------

Once the sizing reasons moved beside the devices as ngspice inline comments (after " $ "), the project's netlist reader in tests/ took the comment words for nodes and a model name, so the gate-length rule skipped those devices and still passed.
The reader now strips inline comments the way ngspice does, a planted case with a commented short park switch must be flagged, and a test checks that every sg13_hv line of every cell is read as a four-terminal device.

Well tie under the row's implant
--------------------------------

The first layout drew one pSD rectangle over each PMOS row, from the first to the last transistor.
A tie placed in the middle of the rank's I_SUM row to keep the row within 20 um of a tie then lay under that pSD, so it was drawn as P+ and tied nothing, and the kit's deck reported LU.a three times.
The layout script now draws pSD over each run of PMOS between ties.

Clamp references on long wires
------------------------------

The first extracted core put 76 fF of wiring on GU and 44 fF on VRL, because each preamplifier carried its own trunk for every shared net from its top rows to the rank stage.
P and GU then rose at about 0.3 V/us behind a 1 V step of the output, the upper clamp of the preamplifier above the median held its output down with them, and settling grew from 2.05 us on the schematic to 3.71 us at tt and 4.34 us at ff_hot (settle bench, case 1).
The clamp devices moved to the bottom rows of the preamplifier, beside the rank stage that makes their references, and every shared net now leaves both blocks on full-width tracks joined once by a spine on the left of the core.
The rank rows were reordered so the pairs sit on top with the tails and I_SUM units right under them, which also halved the wiring of the tail nodes (T1 to T3, from about 20 fF to 10 fF).

Folding-sink line at wake-up
----------------------------

On the extracted core the wake-up reached 9.3 us at ss_cold against 7.1 us on the schematic.
The folding-sink line NBF carries about 0.8 pF of sink gates and 90 fF of wiring, and one PMOS unit (0.125 uA) charged it, so the output stayed near 0.1 V for about 4 us after the bias lines were up.
The NBF branch now takes three units, with a diode equal to one sink, so the sinks keep their 0.375 uA and the line charges three times faster.
The wake-up fell to 6.8 us at ss_cold, for 0.25 uA more supply current.

Mirror gate of the lower clamp
------------------------------

After a 1 V falling step of the median input at ff_hot, the median preamplifier's output ran ahead of VR, which falls more slowly with the extracted wiring on VR and the tail nodes, and crossed VRL.
Its own lower clamp then engaged, and once released, the clamp's mirror gate CD returned towards VDD only through the diode XMLD, whose current decays as one over time.
The six mirror copies leaked six times that current into V_k, so the output crept by about 2 mV over 4 us, and settling took 4.2 us to 4.6 us at ff_hot.
A 10 nA bleed from VDD to CD was tried first: it brought ff_hot to 3.5 us, but it weakened the clamp at ss_cold, where settling rose to 3.9 us and the lower clamp no longer caught a 0.3 V step within 2 us.
The mirror is now 3:1 with a tail of one NMOS unit (0.125 uA), which keeps the clamp's 0.375 uA, halves the load on CD and doubles the current that pulls it down.
Settling is 2.9 us to 3.1 us at tt, ss_cold and ff_hot, and the lower clamp's step overshoot fell from about 40 % to about 11 %, for 0.19 uA more supply current.

Phase margin on the extracted core
----------------------------------

With the core extracted, the VR pole fell from 6.6 MHz to 4.1 MHz at ff_hot (about 33 fF of wiring on VR against the 10 fF estimate) and the PMOS mirror pole from 5.7 MHz to 4.9 MHz, which left 52.1 degrees at ff_hot.
C1 grew from 13.9 um to 14.9 um a side (0.29 pF to 0.33 pF), which lowers the unity-gain frequency to 1.13 MHz at ff_hot and restores 55.7 degrees, while settling stays at 3.2 us or less.
VR's tracks were then given an empty track on each side, which took VR's wiring from 33 fF to 27 fF and the margin at ff_hot to 56.6 degrees.

Inner probes of a nested core
-----------------------------

signoff renames a probe such as xdut.x1.n to xdut.x1_n once x1 is an extracted cell, but only where the cell's instance stands at the top level of the deck.
The loop bench placed the core inside its own subcircuit, so the probe of the mirror node was not renamed and the run failed on the extracted core.
State 1 of the loop bench is now written out at the top level, and its probes reach the core's inner nodes under either netlist.

Model sweeps across the preamplifier's steep transfer
-----------------------------------------------------

The first model bench opened the loop at VFB and swept VFB across the median preamplifier's transfer, coarse and then finer around the operating point and the balance point.
With a gain near 10^4 each coarse step moved V_k by volts, Newton's method lost the solution, and ngspice fell back to gmin stepping about 16 times a set, so one input set took 13 s and the fourteen sets about 3 minutes at tt.
The sweep now closes the loop through a voltage source in series from VOUT to VFB and steps that source by 10 mV, so V_k moves by about 10 mV a step while the preamplifier's input VIN - VFB is read at each point.
VFB stays within a fraction of a millivolt of the median input, so the other preamplifiers keep their clamped states.
A set now takes about 2 s.

Mismatch samples in one deck
----------------------------

The first per-group mismatch run placed thirty copies of the selector in one deck, each with its own draw.
Its operating point took 124 s, and 6 minutes with the nominal levels given as nodesets, against 1.7 s for one selector alone, most of it in gmin stepping.
Each sample is now a deck of its own that starts from the nominal levels by .nodeset, which takes about 0.7 s with no gmin stepping.

Mirror cascode gate on the diode line
-------------------------------------

This slip is kept as the planted fault mirror_cascode_gate (tests/faults/mirror_cascode_gate.patch), not as a design failure.
With the output-side cascode XMK2 gated by D1 instead of PCAS, its source rises to near VDD and the output half of the mirror falls into triode, so each preamplifier needs tens of millivolts at its input to balance.
The model figures come from the model bench at tt on the extracted core, run with ``signoff sim`` outside CI on 2026-12-24 on commit 1fadefc and on a copy of it with the patch applied. The error50 figures come from the CI run of the same commit, the faulty ones from its fault check.

.. list-table::
   :header-rows: 1

   * - Figure
     - as designed
     - with the fault
   * - model static error, worst of the 13 input sets, tt
     - 0.096 mV
     - 48.4 mV
   * - transistor static error, same sets, tt
     - 0.096 mV
     - 48.4 mV
   * - model against transistors, tt
     - 0.00001 mV
     - 0.0007 mV
   * - model offset sigma, tt
     - 2.99 mV
     - 3.94 mV
   * - error50 row, tt, ss_cold, ff_hot
     - 0.29, 0.17, 0.62 mV
     - 48.4, 39.9, 60.1 mV

Hand-over landings a few millivolts from the old output
-------------------------------------------------------

The settle bench first held only landings of 20 mV and more.
With landings of 1 mV to 10 mV added (settle cases 11 to 24), the hand-over cases took up to 4.17 us leaving the lower clamp and 5.83 us leaving the upper clamp at tt on the schematic, against the 4 us limit.
A preamplifier that becomes the median leaves its clamp on its clamp's current until that current falls to gm1 times the landing, and from there it crawls to VR on gm1 times the landing alone.
The crawl is C1 times s ln(landing / e_leak) over gm1 times the landing, where s is the clamp's slope and e_leak its leakage at the median referred to the input.
The upper clamp leaked 0.002 nA to 0.06 nA at the median, far below its share of the 0.41 mV budget, so it crawled its whole distance.
The three attempts below were each run with the hand-over cases of the settle bench (cases 11 to 24) through ``signoff sim`` on the schematic, at tt first and then at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Circuit
     - lower clamp, worst landing
     - upper clamp, worst landing
   * - before, tt
     - 4.17 us (5 mV)
     - 5.83 us (4 mV)
   * - attempt 1, tt
     - 4.43 us (5 mV)
     - 3.17 us (6 mV)
   * - attempt 2, tt, ss_cold, ff_hot
     - 3.58, 3.85, 3.24 us
     - 3.25, 2.91, 3.98 us
   * - attempt 3, tt, ss_cold, ff_hot
     - 2.86, 3.09, 2.62 us
     - 2.68, 2.40, 3.26 us
   * - attempt 3 with both clamps pulled back, tt, ss_cold, ff_hot
     - 3.16, 3.41, 2.79 us
     - 3.09, 2.76, 3.77 us

Attempt 1 placed the upper clamp at its leakage budget.
P became a copy of VR, made by one diode (XMF3) at the current density of the follower XMF1 on the same source, so the two gate voltages cancel with their body effect at every level (P stays 9 mV to 36 mV above VR in the kept circuit, operating points at tt, ss_cold and ff_hot on the schematic).
The clamp XMCU is now a fraction of its replica XMRU, so it leaks a set share of the replica's 62 nA with its output at VR, and it keeps its source-driven slope of U_T.
The upper hand-over fell to 3.17 us, but the lower one grew by about 0.3 us, because the climbing preamplifier's own upper clamp now takes part of gm1 times the landing near VR.

Attempt 2 moved the lower clamp about 35 mV closer to VR (XMF2 from 40 um to 6 um wide, so a saturated output rests 0.22 V to 0.24 V below VR instead of 0.26 V to 0.29 V), which raised the lower clamp's leakage at the median from 0.01 to 0.50 nA to 0.04 to 1.23 nA over the three corners and three levels (benches/clamps.sp on the schematic).
The two clamps push the median output in opposite directions, so their net leakage stays within 0.93 nA.

Attempt 3 raised the unity-gain frequency by 21 % with C1 of 0.27 pF (13.4 um a side) in place of 0.33 pF.
The PMOS mirror was the lowest pole at ff_hot (4.9 MHz), so its devices went from 40 um2 to 20 um2, which moved that pole to 7.9 MHz and kept the phase margin at 57.4 deg on the schematic at ff_hot.

The last row is the circuit that was kept, after the static error of two equal inputs described in the next note.
With the core extracted it settles within 3.41 us at tt, 3.68 us at ss_cold and 3.81 us at ff_hot over every case of the settle bench.

Upper clamp reference out of headroom at low levels
---------------------------------------------------

In attempt 1 the upper clamp first kept its n-well on VDD.
At the low end of the range its body effect put the replica's source-gate voltage near 1.2 V, so GU fell to 0.06 V to 0.11 V and the replica's sink XMRS, a half NMOS unit, left saturation.
It carried 43 nA to 54 nA instead of 62 nA, the surplus flowed into XMF3, and P rose 45 mV (tt) to 72 mV (ff_hot) above VR, against 11 mV to 14 mV at the top of the range (benches/clamps.sp with the currents of XMRS, XMF3 and XMF1 printed, schematic).
The clamp leakage at the median then varied 20 times over the range.
XMCU and XMRU now sit in an n-well on P, so their thresholds carry no body bias and GU stays 0.29 V to 0.60 V below VR (benches/clamps.sp on the schematic of the kept circuit).
XMCU keeps its slope of U_T because its well is held at P while its source moves.
Its source-well junction is forward biased by the rest level of a clamped output over P, at most 0.23 V (ff_hot), which passes negligible current in a device of 0.3 um by 1 um.

Static error with two equal inputs at the ends of the range
-----------------------------------------------------------

With attempt 3 and the clamps at their first budget (replica 80 times the clamp, XMF2 of 6 um), the extracted selector left 1.45 mV of static error when two inputs were equal at 1.70 V (settle cases 3 and 17), and 1.12 mV at 0.70 V at ff_hot (case 24).
Two equal inputs share the rank current, so each of their preamplifier outputs sits about n U_T ln 3 from VR, 30 mV to 40 mV nearer one clamp.
The upper clamp then leaked 5 nA into each (settle bench, printed clamp current), against the 1 mV static budget.
Both clamps were pulled back by a factor of two in leakage: the replica is now 160 times the clamp (XMRU of 48 um) and XMF2 is 12 um wide.
A saturated output now rests 0.24 V to 0.27 V below VR on the lower clamp and 0.18 V to 0.23 V above it on the upper clamp, and with one median input the clamps leak 0.02 nA to 0.59 nA (lower) and 0.09 nA to 0.44 nA (upper) into it, at most 0.43 nA net (benches/clamps.sp on the schematic, medians of 0.75 V, 1.2 V and 1.65 V at tt, ss_cold and ff_hot).
The static error of the settle bench is now 0.75 mV at most (tt, two inputs equal at 1.70 V), and the worst hand-over rose from 3.26 us to 3.77 us at ff_hot on the schematic.
A longer input half of the rank pairs (XMA at L = 2 um) was also tried, to take the level dependence out of the median output against VR, but the median output still moved about 20 mV against VR over the range and the change was not kept.

Clamp probes under an extracted core outside signoff
----------------------------------------------------

The settle and loop benches read the clamp current at the median from copies of the clamp cells on copies of V_k, GU, P and VRL, because the extracted core is flat and holds no clamp device by name.
signoff keeps the schematic's cells beside the extracted core, but scripts/crossing.py replaced baomedi_core.spice by the extracted netlist alone, so the clamp cells would have been missing from its runs.
Its copy of the extracted core now includes the preamplifier's file, which holds the clamp cells.

Hand-over at two hot corner crossings
-------------------------------------

With the kept circuit, the settle bench misses 4 us at two crossings outside the signoff corners (scripts/crossing.py on the extracted core of commit 086733e).
At ss, 85 C and 3.0 V a 6 mV landing that leaves the lower clamp near 1.69 V takes 5.14 us, because the lower clamp leaks only 0.07 nA into the median output there and the unity-gain frequency is 1.09 MHz.
At ff, 85 C and 3.6 V with wcs passives a 4 mV landing that leaves the upper clamp near 0.71 V takes 4.50 us, with 0.19 nA of upper-clamp leakage and 1.15 MHz.
The cause is that each clamp's leakage at the median varies about threefold over the input range, following the median output's offset from VR (15 mV to 20 mV over the range), while the clamps are referred to VR.
Moving either clamp closer would break the 1 mV static budget at the other end of the range.
It is not fixed. A reference that follows the median output rather than VR was not tried.
Both crossings are now signoff corners (ss_hot and ff_hot_wcs), and with the stated bias and the wells modelled they give 5.28 us and 4.78 us (signoff run of commit b56f1c5); the settling row stands in signoff/pending.

Bench bias 6 % above the stated current
---------------------------------------

benches/fixture.sp fed IBIAS from a 0.5 uA source with a 100 MOhm return to VDD in parallel, meant for power-down, and wake.sp and loop.sp copied the pair.
While the selector ran, the pin took 0.5 uA plus (VDD - V_IBIAS)/100 MOhm, about 530 nA at ff_hot, so every figure rested on about 6 % of extra bias.
The generator now delivers exactly 0.5 uA while EN is high, and a switch puts the 100 MOhm in only while EN is low, where the open pin floats to the generator's rail.
At the stated bias the worst settling at ff_hot rose from 3.81 us to 4.05 us, and the supply bench fell from 7.39 uA to 7.03 uA at tt (signoff runs of commits 086733e and b56f1c5).
tests/test_benches.py fails a bench that puts a resistor on the pin or a switch that closes while EN is high.

Wells on signal nets left out of every netlist
----------------------------------------------

The clamp and replica wells on P and each input pair's well on its tail carry an n-well junction to the substrate, but no simulated netlist had it: the extract section of the kit's Magic technology leaves well capacitance to be done, and the MOS models have no well diode.
P is driven by a 62 nA branch, so the junction there slows P at wake-up and in every large step.
The wells on P were also drawn across the whole block width, about 900 um2 and 400 um of edge.
They are now drawn to their devices (0.62 um past the first and last active of the row), which leaves 201 um2 and 109 um of edge on P and 197 um2 and 58 um on each tail.
P and the tails TP1 to TP3 became ports of the core, and the top level's baomedi_loads gives each the kit's deep n-well diode ddnwpsub at the area and perimeter that make layout prints, as an estimate; an AC run of the two junctions alone at tt (outside CI, not kept) gives 40 fF to 52 fF on P and 25 fF to 33 fF on each tail over 1 V to 3 V.
CI compares the modelled junctions with the drawn wells (scripts/wells.py).
With the wells modelled and the bias at 0.5 uA, settle case 1 takes 2.83 us at tt and 3.32 us at ss_hot, and the wake-up 6.98 us and 7.08 us (signoff run of commit b56f1c5).

Loop bench lighter than the selector
------------------------------------

benches/loop.sp builds its own copies of the top level to open the loop, and those copies left out the top level's wire loads (CWVR, CWVOUT and the bias lines).
The phase margin and the VR pole were therefore measured on a lighter circuit than the selector.
The loads are now a subcircuit of their own, baomedi_loads in cells/baomedi.spice, with the well junctions, and the loop bench instantiates it on each copy.
With the loads, the wells and the stated bias, the phase margin at ff_hot is 53.4 degrees (53.9 degrees before, signoff runs of commits b56f1c5 and 086733e).

Clamp leakage that followed VR instead of the median output
-----------------------------------------------------------

At the stated bias with the wells modelled, the settling row missed 4 us at three corners: 5.28 us at ss_hot, 4.78 us at ff_hot_wcs and 4.05 us at ff_hot (signoff run of commit b56f1c5).
benches/clamps.sp showed why.
At ss_hot the upper clamp leaked 0.22 nA into the median output at a median of 0.75 V and 0.66 nA at 1.65 V, and the lower clamp 0.34 nA and 0.12 nA.
The median output gains 11 mV on VR over the range, and the reference follower XMF1 (1 um by 10 um) and its diodes XMF2 (L = 1 um) and XMF3 (0.33 um by 10 um) sit on a source S that rises 0.7 V over the range, so their body effects part by about 17 mV; P - VR fell 21 mV and VR - VRL rose 16 mV.
Each clamp's distance from the median output therefore moved 27 mV to 33 mV over the range, and the clamp that was far at one end crawled its whole distance there.
A bench of the shifter alone with ideal currents (outside CI, not kept) showed that the drift follows the devices' shapes and not their drain voltages: XMF1's drain held 0.6 V above VR changed it by less than 1 mV.

The attempts below were each run with ``signoff sim`` on the settle bench at ss_hot and ff_hot_wcs, on the schematic unless marked extracted, and benches/clamps.sp on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - ss_hot
     - ff_hot_wcs
     - Static error, clamp currents at the median
   * - before: references as landed, C1 0.27 pF (extracted, signoff run of commit b56f1c5)
     - 5.28 us
     - 4.78 us
     - 1.31 mV at ss_hot; lower 0.02 nA to 0.59 nA, upper 0.09 nA to 0.66 nA
   * - 1: XMF1 0.3 um by 1 um so that XMF2 (L = 1 um) tracks its body effect, XMF3 0.6 um by 4 um so that P - VR rises 13 mV over the range, lower clamp pair 8:1 in fingers of one shape, upper replica 160 then 60 times XMCU, XMF2 24 um then 48 um
     - 4.57 us, then 4.12 us
     - 5.41 us, then 4.10 us
     - 1.72 mV at ff_hot_wcs, then 0.96 mV; lower 0.20 nA to 0.64 nA, upper 0.25 nA to 0.51 nA
   * - 2: f_u raised at 85 C, C1 0.235 pF, rank tails of four NMOS units and I_SUM units of two PMOS units (the VR pole), follower sink of ten units (the output pole)
     - 3.66 us
     - 3.62 us
     - 0.87 mV and 0.98 mV; phase margin 61.2 degrees at ff_hot
   * - 3: C1 0.21 pF, XMF2 64 um, upper replica 70 times
     - 3.41 us (extracted 3.72 us)
     - 3.38 us (extracted 3.47 us)
     - 0.74 mV and 0.80 mV
   * - 4: C1 0.19 pF (extracted)
     - 3.34 us
     - 3.20 us
     - 0.82 mV and 0.71 mV; but error20 and loop found no operating point at ss_cold
   * - 5: follower sink back to eight units, P branch 1.5 PMOS units with XMF3 two fingers and XMF1 0.45 um wide at the same densities, so that P rises at 1 V/us or more (extracted)
     - 3.75 us
     - 2.66 us
     - 1.29 mV at ss_hot: the upper clamp leaked up to 0.71 nA
   * - 6, kept: XMF2 36 um (more lower-clamp leakage and a faster VRL), upper replica 120 times (extracted)
     - 3.07 us
     - 3.32 us
     - 0.74 mV and 0.91 mV; lower 0.25 nA to 0.65 nA, upper 0.15 nA to 0.41 nA

The references still come from VR, not from a replica of the median pair: the shifters' shapes are chosen so that their drift over the range cancels most of the median output's drift against VR.
The clamp currents at the median still spread 2.6 to 2.7 times over level and corner, mostly between ss and ff at 85 C: the shifter bench puts about 17 mV of that difference in VR - VRL (XMF1 is dense enough that its VGS carries process spread) and benches/clamps.sp about 10 mV in the median output's offset from VR. signoff/pending keeps that spread open.
The lower clamp's 8:1 pair puts n U_T ln 8 of its distance in a ratio that scales with temperature.
C1 of 0.19 pF raises f_u by 1.4 times, and the rank tails and I_SUM units, 1.33 times larger, keep the VR pole in ratio.

Operating point lost at ss_cold with a larger follower sink
-----------------------------------------------------------

With the follower sink at ten units (1.25 uA), the error20 and loop benches found no operating point at ss_cold on the extracted core: gmin stepping, source stepping and the transient operating point all failed, and ngspice named the junction of the follower's isolbox.
The cause was not isolated further.
The sink went back to eight units (1.0 uA), with which both benches converge at every corner, and the phase margin of the kept circuit is 52.6 degrees at ff_hot instead of 55.1 degrees.

Slow VRL with a wide weak-inversion diode
------------------------------------------

In attempt 3 the VRL diode XMF2 was 64 um wide at 62 nA.
A scratch bench of the 1 V step of all three inputs at ss_hot (extracted core, not kept) showed VRL lagging VR by 173 mV more than its rest distance while rising, and passing 107 mV above VR while falling, so for a moment the lower clamp pulled on the falling median output.
Its gate area on VRL and its low current set that slew; XMF2 of 36 um in the kept circuit lags by 112 mV rising and stays 40 mV or less above VR falling.

Noise plot that dropped a corner
--------------------------------

scripts/noise_plot.py paired its corners with a fixed list of four colours through zip, so a fifth corner was left out of the plot without an error.
With the five-corner lock, ``make noise`` would have plotted four of them.
The script now holds five colours and fails when given more corners than colours (tests/test_noise_plot.py), and scripts/handover_plot.py, which already failed on too many corners, takes five.

Substrate tie beyond reach after a third reference sink
-------------------------------------------------------

Adding a third finger to the reference sink XMFS in the rank stage's second row pushed its first finger 20.15 um from the nearest substrate tie, against 20 um (LU.b), and the project's own measurement in signoff/baomedi_core.toml failed.
A tie now sits between XMRS and the sink fingers, and the farthest N+ point is 15.99 um from a tie (signoff run of commit b73d6d9).

Model blocks benched on the schematic against an extracted selector
-------------------------------------------------------------------

The first cut of the block benches simulated one preamplifier and one rank stage from their schematics (cells/baomedi_preamp.spice, cells/baomedi_rank.spice), because the core's extraction is flat and holds no subckt of either.
On the schematic selector (``signoff sim signoff/baomedi.toml model --corner tt --schematic``, not kept) the model agreed within 0.0004 mV over the 53 input sets, but against the extracted selector it read 0.036 mV to 0.047 mV above the transistors on every set: the extraction lowers the static error by about 0.04 mV (0.1645 mV on the schematic against 0.1174 mV extracted for 0.70 V, 0.75 V, 0.80 V at tt).
That shift's cause inside the extracted netlist was not isolated.
The preamplifier and rank benches now take the core that the run's netlist holds and hold its inner nets V1 to V3 (and VR) by sources, so each block is benched as drawn; the agreement is then 0.0004 mV at tt on the extracted core as well.
The mismatch runs still take the schematics, one instance each, since the kit's mismatch can be switched by block and device group only there.

Rank bench without an operating point at ss_cold
------------------------------------------------

The rank bench's nested sweep first ran VR from 1.2 V, which missed the loop's VR at ff_hot (1.13 V for VOUT at 0.7 V), and then from 0.8 V, where at ss_cold the follower's output sits near 0.15 V and ngspice found no operating point even from a transient start.
The sweep now spans the VR that the follower bench of the same run gives for VOUT from 0.6 V to 1.8 V, rounded out to 0.1 V.

Model records stopped by the bench's time-out, and the rank bench at a high VR at ss_cold
-----------------------------------------------------------------------------------------

The first run of ``make model-records`` on commit df431b7 gave no records: at tt and ff_hot the model bench was still integrating the 48 hand-over cases of the records (about 10 s each) when signoff's time-out of 20 minutes ended it, and at ss_cold the rank bench failed.
Run alone on a copy of that deck, the held copy's nested sweep stopped at VR = 2.1 V (u = 0.24 V) and, with the free copy taken out, at VR = 2.2 V (u = 0.265 V), both for want of Newton iterations at one sweep point, and the reference and median sweeps found no starting point at their low end.
The rank deck was then given 1,000 iterations a DC sweep point (itl2) and its references and median gate were swept down from their high end (commit 50ed4b5), but with both copies in one deck the ss_cold run was still in its first sweep after 18 minutes, falling back to gmin and source stepping at point after point.
Run apart, the held copy with those iterations and the free copy with its sweep run down each finished at ss_cold within about 8 minutes on shared cores.
The held copy (model/rank.sp) and the free copy (model/rank_free.sp) are now two decks, run side by side (commit 79bf5c4), and the model bench's time-out in signoff/baomedi.toml is 120 minutes.
In one deck the two copies had also shared one bias block, so the free copy's AC and noise carried the held copy's load on the bias lines: at tt the model's output noise is 193 uV with the copies apart (``make model``, commit e55c6da) against 189 uV together, and C_VR 74 fF against 75 fF.
Before the time-out the tt and ff_hot runs had printed each input set's model and transistor errors, which put the agreement at 0.0004 mV at both, against 0.128 mV and 0.361 mV for the null model.
The bench now prints its figures, the agreement among them, before it starts the records, so a records run that runs out of time keeps them in its log.
The split decks then ran at ss_cold, but the model refused the rank table: J fell by 0.14 pA (0.2 ppm of I_SUM) between two points of u where every pair is off, against a check that allowed no fall at all.
That step is the solver's (ngspice's current tolerance is 1 pA), so the rank and preamplifier tables may now step back by a millionth of their largest current and no more (commit d0cbbe7); at tt the preamplifier's smallest rise in vd, where the input pair is switched, is 2.4 pA.

Preamplifier bench crawling at ss_cold
--------------------------------------

With the rank bench running, the ss_cold records run on commit d0cbbe7 reached the preamplifier bench, whose 27 DC sweeps a level each start from a fresh operating point after ``alter VINP``.
Nine levels finished, with 206 to 330 falls back to gmin stepping a level; the levels 0.70 V and 1.30 V had written 4 and 1 of their 27 tables after 28 and 20 minutes, and the run was stopped.
A copy of those two decks with 1,000 Newton iterations a sweep point (the rank bench's fix) wrote about one table a minute, about 20 minutes a level, and was stopped too.
The cause, which sweep points fail and why at ss_cold alone, was not isolated; the model has no figures at ss_cold and signoff/pending lists it.

Output lane beside the bias lines
---------------------------------

The first strip plan put the VOUT lane (the core's VFB) between the PB and PCAS lanes, 0.29 um from each over the core's 456 um.
The extraction of the core (``signoff extract``, commit bcaacfc) coupled VFB to PB by 78 fF and to PCAS by 58 fF, so the output moved the tail and cascode gate lines of every preamplifier and of the I_SUM units.
The opened loop bench read 66.7 deg at tt on that netlist, 10 deg above the schematic, and the VR pole could not be measured (see below), while the loop taken from the closed loop read 53.1 deg.
VOUT now runs between the VSS lane and an empty lane, and its largest coupling is 97 fF to VSS; the opened loop reads 54.4 deg at tt and the closed loop 51.1 deg on that netlist, 2 deg apart as on the schematic.

VR pole hidden by the opened loop
---------------------------------

The loop bench took the VR pole as the 3 dB point of V_R/V_2 with the loop opened at VFB.
On the drawn core, VR couples to the VFB lane (20 fF at first, 7.6 fF once the lanes moved), and the injection drives VFB apart from VOUT, so V_R/V_2 rose to +25 dB at 1 GHz instead of falling and the measure failed.
In use VFB is VOUT, which follows VR, so that coupling is bootstrapped.
The VR pole is now taken with the loop closed and the median input driven (benches/loop.sp), which is the rank stage's own transfer as it runs.

Preamplifier outputs along the strip
------------------------------------

Each preamplifier output V_k crosses the preamplifiers above it to the rank stage.
With the V_k lanes side by side and beside P, the core's extraction (commit bcaacfc) put 176 fF, 137 fF and 90 fF of wiring on V1, V2 and V3 (V1 to P 79 fF, V1 to V2 59 fF), against 37 fF to 40 fF in the core drawn across 112 um, and on the clamp references 184 fF (GU), 149 fF (VRL) and 196 fF (P) against 45 fF to 67 fF.
The settle bench at tt then took 4.25 us (a 6 mV landing from the upper clamp at the bottom of the range, on preamplifier 1) against 2.31 us before and the 4 us limit.
On a copy of that netlist with the V_k wiring scaled to 0.4 the case took 2.87 us, and with the references' and VR's wiring scaled to 0.35 it took 3.68 us, so the outputs' load was the larger part.
Each V_k lane now has an empty lane on each side, VR and VRL are apart, and a lane runs only to the edges where its net goes on; that leaves 84 fF, 70 fF and 57 fF on V1 to V3, 28 fF on VR, 108 fF on GU, 89 fF on VRL and 128 fF on P.
C1 moved from the preamplifier into the core as one MIM an output, each cut by its own output's wiring (9.76 um, 10.2 um and 10.61 um a side against 11.2 um), so every output carries about the 0.23 pF it had with the core drawn across.
The settle bench at tt then takes 2.57 us (commit c1f206c).

Sample capacitor pad on the VSS rail
------------------------------------

With the VOUT lane moved to x = 2.0 um, the follower's top-plate pad, drawn on that lane, lay on the VSS rail, and LVS found VOUT shorted to VSS.
The pad now sits inside the capacitor at x = 13 um and a metal3 track takes it to the lane.

Isolated p-well in LVS
----------------------

With the follower's isolbox line (XISO) in its schematic, signoff's LVS stopped: its KLayout path has no isolbox device, and Magic extracts none.
The line left the follower's subcircuit and went to the top level's loads at the drawn well's area and perimeter (the ring's n-well is drawn 0.38 um wider each side, because the kit's ring gives its n+ tie 0.24 um of n-well where NW.e1 asks 0.62 um under ThickGateOx).
The follower's body matches VOUT only inside the drawn isolated p-well, which LVS still checks; the ring's n-well on VDD is not compared, and signoff/pending lists it.

Follower's configuration on a schematic core
--------------------------------------------

signoff/baomedi_follower.toml first listed the follower alone, so its loop bench ran on the core's schematic, which carries the MIMs cut for the output lanes but not the lanes' wiring.
Its outputs were then 57 fF to 84 fF lighter than drawn, the unity-gain frequency higher, and the phase margin 49.7 deg at ff_hot against the row's 50 deg (signoff run of commit c1f206c), while the same bench with every block extracted gives 52.0 deg.
The configuration now extracts the core with the follower.

Phase margin by the general method
----------------------------------

The loop bench first broke the loop with a series voltage source between VOUT and VFB alone.
That reads the loop gain only while the follower's output impedance (about 40 kOhm at 1 uA) is small against the VFB lane and the three input gates near the crossover, and on the strip it is not.
Middlebrook's general method (voltage and current injection at the same break, T = (Tv Ti - 1)/(Tv + Ti + 2)) gave 49.6, 50.0, 48.9, 51.1 and 50.5 deg at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs on commit 718138d, where the voltage source alone read 52.4 to 53.8 deg, so the row failed at three corners.
The bench now takes every state by the general method and prints the voltage-only figure beside it; tests/test_loop_method.py runs the bench's own measurement on five loops of known gain (tests/cases/loop_known.sp), where the general method lands within 0.003 deg of the true margin and the voltage source alone reads 4.7 to 35 deg high.

A resistor in series with each C1 puts a left-half-plane zero in the loop.
The runs below are ``signoff sim signoff/baomedi.toml loop`` on every block extracted, or the same deck on a copy of the extracted netlist with the resistor changed, which was not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - before (commit 718138d)
     - 49.6
     - 50.0
     - 48.9
     - 51.1
     - 50.5
   * - 1: one rhigh segment of 47 kOhm, 71 kOhm, 95 kOhm or 118 kOhm under each MIM (copies of the tt netlist)
     - 52.6, 54.0, 55.4, 56.7
     -
     -
     -
     -
   * - 2: 95 kOhm in two segments, drawn
     - 55.4
     - 59.5
     - 52.0
     - 56.7
     - 56.4
   * - 3: 119 kOhm, 142 kOhm or 166 kOhm (copies of the ff_hot netlist)
     -
     -
     - 52.8, 53.5, 54.1
     -
     -
   * - 4, kept: 142 kOhm in three segments, drawn
     - 58.0
     - 62.9
     - 53.5
     - 59.2
     - 59.0

The zero gives less than the 18 deg that gm1 R = 1/3 promises, because about a third of each output's 0.23 pF (its lane and the gates and junctions on it) sits on V_k itself and not behind the resistor.
The zero then lies at 1/(2 pi R C_MIM), near 4 f_u with 142 kOhm, and a pole at 1/(2 pi R C_s), where C_s is the MIM in series with the rest, follows it at about 12 f_u.
The flat gain between them is gm1 R times the MIM's share of the output's capacitance, about 0.23 at tt and 0.38 at ss_cold, where wcs passives and -20 C raise the resistor by 39 %; gm1 R itself, the figure that the loop and compensation plan keeps below 0.5, is 0.36 at tt and 0.58 at ss_cold, where the margin is 62.9 deg.
Each resistor is three rhigh segments of 0.5 um by 16 um, one a row across the strip below its MIM, and the strip grew by 35.4 um to 557.8 um.
The resistors make noise in .noise: on a copy of the tt netlist the output noise to 100 MHz is 548.3 uV with them, 548.5 uV with ideal resistors of the same value and 544.0 uV with those made noiseless, and 575.7 uV with them shorted, because the margin also damps the loop's peaking.
The loop bench at the seven crossings of doc/crossings.rst, every block extracted, gives 53.4 deg to 63.1 deg, lowest at sf, 85 C, 3.6 V with bcs passives (``python3 scripts/crossing.py benches/loop.sp`` on the circuit of this note).
XMF1 resized for matching (Hand-over under mismatch) loaded VR with 2.7 um2 of gate and took the worst margin to 52.9 deg at ff_hot, which is one reason it was not kept.
The loop_closed bench, which takes T = H/(1 - H) from the closed loop with the median input driven, reads 1.1 deg to 1.4 deg below the general method in the same state at every corner (52.3 deg against 53.5 deg at ff_hot).
It takes the forward path from the median input's gate as the loop's own, while the loop runs through VFB and the other gate of every input pair; that this accounts for the difference is an explanation, not isolated by a run.
An independent review broke the loop a second time, between the rank stage and the follower's gate, and read 53.1 deg where the VFB break read 52.9 deg on the same netlist (with XMF1 resized), so the general method at VFB holds and loop_closed is the estimate that reads low.

Hand-over under mismatch
------------------------

The settling row was first judged at nominal matching only.
benches/handover_mismatch.sp times the 3 mV to 6 mV landings from both clamps of each mismatch sample against that sample's own final value, and the settling_mismatch row asks mean plus 3 sigma of 4 us or less over 16 samples at ff_hot_wcs.
On commit 718138d, with every block extracted, that bench gives 5.50 us (mean 2.70 us, sigma 0.94 us, worst 3.83 us; ``signoff sim signoff/baomedi.toml handover_mismatch --corner ff_hot_wcs --samples 16`` on a copy of that commit with this bench).

The devices that set the clamp positions were shifted one at a time on the schematic at ff_hot_wcs (a source in series with the gate, nominal matching, the bench's eight landings; copies of the deck, not kept), to find which of them matter.
The worst landing moved as follows.

.. list-table::
   :header-rows: 1

   * - Device, shift
     - Threshold sigma
     - Worst landing, us (2.45 us unshifted)
   * - XMF1 (reference follower), +10 mV and -10 mV
     - 10.4 mV
     - 2.62 and 2.22
   * - XMCU (upper clamp), +8 mV and -8 mV
     - 8.2 mV
     - 2.55 and 2.35
   * - XMLB (lower clamp reference finger), +7 mV and -7 mV
     - 7.0 mV
     - 2.45 and 2.44
   * - XMF3 (P diode), +7 mV
     - 3.2 mV
     - 2.31
   * - XMRS (replica sink), +10 mV
     - 3.3 mV
     - 2.22
   * - XMFP (P branch source), +4 mV
     - 1.3 mV
     - 2.30
   * - XMF2 (VRL diode), +4 mV
     - 1.2 mV
     - 2.44
   * - XMFL (VRL branch source), +7 mV
     - 2.3 mV
     - 2.41

Weighted by its threshold sigma, XMF1 moves the worst landing by about 0.2 us a sigma and XMCU by about 0.1 us, and the others by 0.07 us or less, which together leave most of the samples' spread unexplained.
The rest comes from the preamplifiers' input offsets (2.8 mV sigma at the output), which move a 3 mV to 6 mV landing anywhere across a 1 mV to 15 mV sweep.
At nominal matching at ff_hot_wcs, extracted, the landings from the upper clamp take 3.58 us at 6 mV, 3.48 us at 8 mV and 3.13 us at 10 mV, and those from the lower clamp 2.22 us at 6 mV and 2.54 us at 8 mV (a copy of the bench with these landings, not kept), so a sample whose offsets widen a landing sits near 3.5 us to 4.5 us, and the samples fall into a fast and a slow group, which widens sigma.
A landing wider than the 10 mV between the two upper inputs hands the median on to the third input, which itself leaves the upper clamp 136 mV above VR with a few millivolts of overdrive.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean plus 3 sigma (16 samples, ff_hot_wcs)
   * - 1: the zero under each C1 (see Phase margin by the general method) and XMF1 as two 1.35 um by 1 um devices in series, 2.7 um2 at the old VR - S, for a threshold sigma of about 4.3 mV (extracted)
     - 5.47 us (mean 2.98 us, worst 4.50 us); 3.23 us on the schematic
   * - 2: XMCU 0.6 um wide and its replica XMRU 72 um (120 times), 5.8 mV of threshold sigma on the upper clamp (schematic, same seeds as the 3.23 us of attempt 1)
     - 3.64 us on the schematic, so not kept
   * - 3: the three MIMs cut to 0.8 of their area, for about 15 % more f_u (a copy of the attempt 1 netlist, same seeds)
     - 5.22 us (worst 4.04 us), but the phase margin at ff_hot fell to 48.3 deg, so not kept
   * - kept: the zero alone, XMF1 back at 0.45 um by 1 um (extracted, the clean-clone CI run of commit 7dc0ac3)
     - 4.53 us (mean 2.76 us, sigma 0.59 us, worst 4.07 us)

The schematic reads much faster than the extraction because the MIMs are cut for the lanes' wiring that only the extraction carries.
Samples with the same seed are paired only within one netlist, because the kit draws each device's mismatch in the netlist's order, and a device added or moved changes every draw after it; 16 samples give sigma to about 18 %, so the differences between netlists above are within the sampling spread, and only attempt 2 against attempt 1 on the schematic is a paired comparison.
XMF1's two devices in series keep L = 1 um: on the schematic, P - V2 falls 6.5 mV and V2 - VRL rises 9.3 mV over the range at tt, against 4.2 mV and 7.0 mV with the single 0.45 um device, while 0.9 um by 2 um, the same W/L in one device, let P - V2 fall 16 mV (make clamps on copies, not kept).
An independent review found the pair's references 4 mV to 6 mV off the single device's at ss_hot, 2 dB less DC loop gain at every corner and the 3 mV to 6 mV landings at ss_hot 0.25 us slower at nominal matching, and its gate on VR cost 0.7 deg of phase margin at ff_hot, while it did not lower the row's figure, so XMF1 went back to one 0.45 um by 1 um device.
XMLB was left at 1 um by 1 um, since its 7 mV sigma hardly moves the worst landing, and XMCU at 0.3 um, since attempt 2 did not help.
The bench's final value is taken 13.9 us after the edge, and with attempt 1 the output still moved up to 0.57 mV over the last 2 us in 21 of the 128 cases: landings from the upper clamp undershoot and climb back over tens of microseconds, as the old median's preamplifier creeps into its clamp.
Timed against the value 39.9 us after the edge, attempt 1 gave 4.95 us (worst 3.89 us) instead of 5.47 us.
The row stays open in signoff/pending.

Model slow leaving the lower clamp
----------------------------------

On held-out landings of 2.5 mV to 7 mV at tt and ff_hot the model was 1.2 us to 1.4 us slower than the transistors leaving the lower clamp, and its slowest landing fell under theirs.
It took the lower clamp's mirror gate CD as always settled at its level for the output's distance from VR.
In the transistors CD returns toward VDD only through its diode, so the clamp's three mirror copies keep feeding the output a few nA for microseconds: at a 6 mV landing at tt about 6.6 nA beside about 10 nA of gm1 times the landing.
CD's release is itself sped up by its wiring to the tail, which rises 1 V, and to the output, while the tail starves the pair for about 0.4 us after a rising step and the lane and input couplings move VOUT the other way.
The model now carries CD, the tail, the PMOS mirror's lag, C1 behind its resistor and the lanes' couplings, each measured in the block benches (datasheet, Equations).
Switching one piece off at a time on the tables of ``signoff sim signoff/baomedi.toml model --corner tt,ff_hot`` on commit 7dc0ac3 (lower clamp, 6 mV and 10 mV, us):

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - ff_hot
   * - transistors (settle bench)
     - 1.73, 1.91
     - 1.06, 2.06
   * - final model
     - 1.81, 1.97
     - 1.25, 2.13
   * - CD 100 times faster
     - 2.63, 2.39
     - 2.87, 2.88
   * - without CD's couplings
     - 1.34, 1.71
     - 0.42, 1.87
   * - without the lanes and the input lane's coupling
     - 1.63, 1.72
     - 1.36, 1.87

The old model, run on the same tables, is slow by up to 1.5 us at tt and 1.9 us at ff_hot (lower clamp, 4 mV to 6 mV).
The follower's time constant was also read at the nearest point of the AC grid (20.04 ns at both corners); it is now interpolated in log frequency at the -45 degree point, 19.17 ns at tt and 20.80 ns at ff_hot.

Settling at the ends of the bias range
--------------------------------------

``make bias-sensitivity`` on the extracted blocks of commit 7dc0ac3 (outside CI) ran every non-sampled row's bench at ss_hot and ff_hot_wcs with IBIAS at 0.45 uA and 0.55 uA.
With IBIAS 10 % low the 6 mV landing from the upper clamp took 4.06 us at ff_hot_wcs, against 3.73 us at 0.5 uA, so the settling row missed: the crawl from the clamp goes as C1 over gm1, and gm1 falls with the bias.
With IBIAS 10 % high the supply current rose to 8.21 uA at ff_hot_wcs, since every branch mirrors IBIAS.
At nominal bias the same landing keeps only 6.7 % of margin at ff_hot_wcs, short of the 10 % the design aims at.
Neither was fixed: more gm1 costs supply current (7.44 uA at tt against the 7.6 uA that keeps 5 % margin to 8 uA), and a smaller C1 costs phase margin (attempt 3 of Hand-over under mismatch); the datasheet states a tolerance of 0.46 uA to 0.53 uA, interpolated between the runs, and signoff/pending keeps the 10 % tolerance open.

Loop states that the bench does not set
---------------------------------------

Every state of benches/loop.sp puts the median on VIN2's preamplifier or makes two or three inputs equal, so its lowest figure (53.5 deg at ff_hot, extracted blocks, the CI run named in the README) was taken for the worst state.
With the median on VIN1's preamplifier the extracted blocks keep several degrees less, at the 50-degree limit at ff_hot; the datasheet (Loop) gives the run outside CI that found it and the likely cause, preamplifier 1's smallest MIM.
Not mended in this release: the documents give the bench's figures as its states, and signoff/pending lists the states that the bench does not set.
