Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
Every block is drawn, and the selector is one column strip 20 um wide and 557.82 um long (see Layout).

Unless a section names another run, every figure comes from the signoff run of 2026-12-25 of each configuration on commit 7dc0ac3, repeated with the same figures on commit 4f81873 (``.ci/run`` on a clean clone, ``signoff run`` of signoff/baomedi.toml, baomedi_whole.toml, baomedi_core.toml, baomedi_bias.toml, baomedi_enable.toml and baomedi_follower.toml), with every block extracted.
signoff/baomedi.toml extracts each block on its own and adds the assembly's own wiring between them as the top level's loads; signoff/baomedi_whole.toml extracts the strip in one piece.
In those runs every bench feeds IBIAS with exactly 0.5 uA while the selector runs, and the wells that sit on no supply carry an estimated junction (see Layout).
Figures marked model come from the model bench, and figures from other runs outside CI say so where they are given.
Bias sensitivity, Hand-over under mismatch, the noise plot and the loop at the crossings were run again outside CI on the circuit of this release; the model's records, the hand-over plot and the whole strip's loop, settling and wake-up are older records, from the core drawn 112 um across or from the strip before the zero under each C1, and say so where they are given.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
     - analog supply and ground
   * - VIN1, VIN2, VIN3
     - input
     - 0.7 V to 1.7 V
     - column voltages, gates of the preamplifier input pairs
   * - VOUT
     - output
     - 0.7 V to 1.7 V
     - median of the inputs across the 0.5 pF sample capacitor
   * - IBIAS
     - input
     - 0.5 uA into the pin
     - bias reference; the pin is opened in power-down
   * - EN
     - input
     - VSS or VDD
     - high to run, low to power down

Operation
---------

Preamplifier k compares VIN_k with the output and drives its output V_k up when VIN_k is the higher.
It is a PMOS pair (W = 20 um, L = 1 um, 0.125 uA a side in weak inversion, n-well on the tail) folded into cascoded NMOS sinks of 0.375 uA and loaded by a weak-inversion PMOS cascode mirror.
Its dominant pole is set by about 0.23 pF on V_k: a cap_cmim from V_k to VSS (0.14 pF to 0.17 pF, one size an output) and the output's wiring along the strip.

Rank pair k compares V_k with the rank node VR.
A pair whose input is below VR sends its whole tail current I_SS = 0.5 uA into its diode half on VR, and a pair whose input is above sends none.
Three matched PMOS units of I_SS/2 feed I_SUM = 1.5 I_SS into VR, so the current balances only when the median pair splits its tail current evenly, which puts VR at the median preamplifier output.
The follower, an NMOS in an isolated p-well tied to VOUT, sets VOUT = VR - VGS, and the median preamplifier closes the loop.

Every preamplifier output is clamped near VR, so a preamplifier whose input is not the median rests just past the rank threshold.
The upper clamp XMCU is a PMOS with its source on V_k, its drain on VSS and its gate on GU.
GU comes from the replica XMRU, a PMOS diode 120 times the clamp that carries 62 nA from P, so the clamp leaks a set fraction of the replica's current with its output at P, and less by e for each U_T that the output sits below P.
The clamp and its replica sit in an n-well of their own on P, so the clamp is driven by its source and its threshold carries no body bias at any level.
The lower clamp is an NMOS pair with a 0.125 uA tail comparing V_k with VRL, whose reference side drives a 3:1 PMOS mirror into V_k.
The pair is 8:1 (eight fingers on V_k against one on VRL, of one shape), so n U_T ln 8 of the clamp's distance is a current ratio that scales with temperature.
Both references come from one follower on VR (XMF1) with diodes on its source (XMF3 for P, XMF2 for VRL), shared by the three preamplifiers.
The median output sits 3 mV to 27 mV below VR and gains about 11 mV on VR from the bottom of the range to the top.
The shapes of the follower and the diodes are chosen so that P - VR rises and VR - VRL falls with the level by about as much, so each clamp's distance from the median output, and its current into it, change little over the range.
The clamp current returns to the rails and never to VR.
Each clamp is placed so that its current into the median output takes a share of the 1 mV static error budget, and no more, because the hand-over of a preamplifier that becomes the median crawls from where its clamp's current falls below gm1 times the landing (see Hand-over).

``make clamps`` (benches/clamps.sp, operating points at medians of 0.75 V, 1.2 V and 1.65 V on the schematic, whose DC levels the extraction keeps; run outside CI on 2026-12-25 on commit b73d6d9) prints the references against the median output and each clamp's current into it:

.. list-table::
   :header-rows: 1

   * - Quantity, medians of 0.75 V to 1.65 V
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - median output V_k - VR
     - -19 to -9 mV
     - -14 to -3 mV
     - -27 to -16 mV
     - -17 to -6 mV
     - -27 to -16 mV
   * - P - V_k (upper clamp)
     - 48 to 44 mV
     - 46 to 42 mV
     - 53 to 49 mV
     - 31 to 27 mV
     - 53 to 49 mV
   * - V_k - VRL (lower clamp)
     - 141 to 148 mV
     - 123 to 133 mV
     - 164 to 167 mV
     - 188 to 194 mV
     - 164 to 167 mV
   * - upper clamp current into the median
     - 0.20 to 0.25 nA
     - 0.15 to 0.20 nA
     - 0.23 to 0.28 nA
     - 0.34 to 0.41 nA
     - 0.23 to 0.28 nA
   * - lower clamp current into the median
     - 0.54 to 0.37 nA
     - 0.43 to 0.25 nA
     - 0.65 to 0.48 nA
     - 0.36 to 0.25 nA
     - 0.65 to 0.48 nA

Over the range each clamp's current moves 1.2 to 1.7 times at any corner, and over the range and the five corners together 2.7 times (upper, 0.15 nA to 0.41 nA) and 2.6 times (lower, 0.25 nA to 0.65 nA), against the factor of 2 that the references aim for; signoff/pending lists that spread.
The two clamps leak in opposite directions, at most 0.42 nA net with one median input (ff_hot, median 0.75 V).
The saturated outputs rest 0.19 V to 0.26 V below and 0.19 V to 0.22 V above VR.
The settle and loop benches print the clamp currents at the median at every corner.

Specification
-------------

Every row of the specification at the five signoff corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs), ff_hot (ff, 3.6 V, 85 C, passives bcs), ss_hot (ss, 3.0 V, 85 C, passives wcs) and ff_hot_wcs (ff, 3.6 V, 85 C, passives wcs).
Rows given at tt alone are held there by the specification.
Source "extracted blocks" is signoff/baomedi.toml, with every block extracted on its own and the assembly's wiring as loads.

.. list-table::
   :header-rows: 1
   :widths: 24 8 9 9 11 11 11 17

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
     - Source
   * - wrong median picks (function bench)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted blocks
   * - median error, inputs 50 mV apart
     - 5 mV
     - 0.42 mV
     - 0.27 mV
     - 0.77 mV
     - 0.49 mV
     - 0.78 mV
     - extracted blocks
   * - median error, inputs 50 mV apart, whole strip
     - 5 mV
     - 0.42 mV
     - 0.27 mV
     - 0.77 mV
     - 0.49 mV
     - 0.78 mV
     - the whole strip extracted in one piece (signoff/baomedi_whole.toml)
   * - median error, inputs 50 mV apart, core alone
     - 5 mV
     - 0.42 mV
     - 0.27 mV
     - 0.77 mV
     - 0.49 mV
     - 0.78 mV
     - the extracted core (signoff/baomedi_core.toml)
   * - median error, two inputs 20 mV apart
     - 10 mV
     - 0.36 mV
     - 0.23 mV
     - 0.70 mV
     - 0.41 mV
     - 0.70 mV
     - extracted blocks
   * - offset sigma, 30 mismatch samples
     - 4 mV
     - 2.91 mV
     -
     -
     -
     -
     - extracted blocks; model 3.02 mV
   * - loop phase margin (general method), the loop bench's states
     - 50 deg
     - 58.0 deg
     - 62.9 deg
     - 53.5 deg
     - 59.2 deg
     - 59.0 deg
     - extracted blocks
   * - loop phase margin, follower and core extracted, the loop bench's states
     - 50 deg
     - 57.9 deg
     - 62.8 deg
     - 53.5 deg
     - 59.2 deg
     - 58.9 deg
     - signoff/baomedi_follower.toml, the other blocks schematics
   * - settling to 2 mV after a 1 V step, every landing
     - 4 us
     - 2.65 us
     - 2.28 us
     - 3.37 us
     - 3.19 us
     - 3.73 us
     - extracted blocks
   * - settling under mismatch, mean plus 3 sigma of 16 samples (open)
     - 4 us
     -
     -
     -
     -
     - 4.53 us
     - extracted blocks; tt and ss_hot records under Hand-over under mismatch
   * - wake-up to 2 mV of the median
     - 10 us
     - 6.42 us
     - 6.82 us
     - 6.11 us
     - 6.82 us
     - 6.15 us
     - extracted blocks
   * - wake-up, bias block extracted alone
     - 10 us
     - 4.20 us
     - 4.38 us
     - 4.03 us
     - 4.41 us
     - 4.14 us
     - signoff/baomedi_bias.toml, the other blocks schematics
   * - wake-up, enable block extracted alone
     - 10 us
     - 4.13 us
     - 4.29 us
     - 3.99 us
     - 4.36 us
     - 4.11 us
     - signoff/baomedi_enable.toml, the other blocks schematics
   * - supply current, active
     - 8 uA
     - 7.44 uA
     -
     -
     -
     -
     - extracted blocks
   * - supply current, powered down at 85 C
     - 50 nA
     - 0.24 nA
     -
     -
     -
     -
     - extracted blocks
   * - output noise, 1 Hz to 1 MHz (stretch)
     - 300 uV
     - 196 uV
     - 159 uV
     - 248 uV
     - 257 uV
     - 249 uV
     - extracted blocks, from .noise; model 194 uV at tt; 548 uV to 640 uV from 1 Hz to 100 MHz (Noise spectrum)
   * - model against transistors, static median error
     - 1 mV
     - 0.0004 mV
     -
     -
     -
     -
     - model and extracted blocks, model bench (see Model); null model 0.128 mV

The two median-error rows read the output 5 us (error50) and 6 us (error20) after each step, so they include the slow end of settling.
The two phase margin rows give the lowest of the loop bench's states, not the selector's worst state (see Loop).
With one block extracted and the others schematics, the wake-up reads about 2 us shorter. The core's schematic carries none of the wiring of its lanes along the strip, for which its MIMs are cut, and that is the largest difference between those netlists, though the split of the 2 us was not measured; the follower's configuration therefore extracts the core with the follower, so its loop runs on outputs loaded as drawn.
The settling row holds every landing of a non-median input that becomes the median, down to 1 mV from the old output (see Hand-over).
The slowest case is a 6 mV landing leaving the upper clamp near the bottom of the range at tt (2.65 us), ss_cold (2.28 us), ff_hot (3.37 us) and ff_hot_wcs (3.73 us), and a 10 mV landing leaving the lower clamp near the top at ss_hot (3.19 us).
The row holds with 6.7 % margin at its slowest corner, short of the 10 % the design aims at, against 17 % with the core drawn 112 um across (commit b73d6d9), because each preamplifier output now runs along the strip (see Layout); the zero under each C1 adds 0.03 us to 0.04 us to the slowest landings (design review).
The settle bench prints the final static error of each case beside it: 0.56 mV, 0.38 mV, 0.93 mV, 0.71 mV and 0.91 mV at worst at the five corners, each from a case with two inputs equal at an end of the range, within the 1 mV budget that keeps the 2 mV windows reachable.

The large steps and the wake-up from the same settle and wake benches:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - settle case 1, the median input steps from 0.72 V to 1.68 V and back (rising, falling)
     - 2.10, 1.42 us
     - 2.02, 1.40 us
     - 2.24, 3.04 us
     - 2.49, 1.40 us
     - 2.43, 3.08 us
   * - settle case 2, all three inputs step together from 0.70 V to 0.74 V up to 1.66 V to 1.70 V and back (rising, falling)
     - 1.31, 1.86 us
     - 1.38, 1.63 us
     - 1.43, 2.84 us
     - 1.48, 2.21 us
     - 1.39, 2.90 us
   * - 5 mV hand-over at mid-range (0.5 V step, record beside the row)
     - 2.50 us
     - 2.19 us
     - 3.17 us
     - 2.45 us
     - 3.51 us
   * - wake-up, the slowest of four input sets
     - 6.42 us
     - 6.82 us
     - 6.11 us
     - 6.82 us
     - 6.15 us

The wake-up is 0.5 us to 0.8 us longer than with the core drawn 112 um across (commit b73d6d9). The IBIAS and EN rails along the strip add 97 fF and 99 fF to those pins and the bias block now carries its extracted wiring; how the delay splits between them was not measured.

Outside the five corners, the loop bench at the seven crossings of crossings.rst, every block extracted, gives 53.4 degrees in the lowest of its states, at sf, 85 C, 3.6 V with bcs passives (outside CI on 2026-12-25 on the circuit of this release), which is not the worst state (see Loop).
The other shortest benches were last run there on the strip before the zero under each C1 (commit c1f206c), and met every row: 3.44 us of settling and 0.85 mV of static error at worst.

Whole strip
~~~~~~~~~~~

signoff/baomedi_whole.toml extracts the strip in one piece, with the wiring between its blocks, and holds whole_median_error_50mv on it in CI: 0.41 mV, 0.27 mV, 0.76 mV, 0.48 mV and 0.77 mV at the five corners.
The loop, settle and wake benches ran once on that netlist at the five corners outside CI (``make whole``, on commit c1f206c, the strip before the zero under each C1), beside the same benches on the blocks extracted apart with the assembly's wiring as loads (the signoff run of signoff/baomedi.toml, and ``signoff sim signoff/baomedi.toml loop_closed`` at the five corners, on the same commit); the table is that older record and was not run again.
The strip's flat netlist cannot be opened at VFB, so its loop gain is taken from the closed loop: with T = VOUT/VIN at the median preamplifier's input pin, the loop gain is T/(1 - T) (benches/loop_closed.sp).
On one netlist that estimate reads 3.8 to 4.1 degrees below the opened loop of benches/loop.sp (48.6 against 52.4 degrees at tt on the blocks extracted apart), a difference of the method whose cause was not isolated, so the table compares the two netlists by one method.
The strip's own extraction carries none of the estimated well junctions and isolbox junctions, which the blocks' netlist does.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - phase margin, taken from the closed loop
     - blocks extracted apart
     - 48.6 deg
     - 49.1 deg
     - 47.9 deg
     - 50.2 deg
     - 49.7 deg
   * - phase margin, taken from the closed loop
     - whole strip
     - 49.3 deg
     - 49.8 deg
     - 48.6 deg
     - 50.8 deg
     - 50.2 deg
   * - unity-gain frequency, from the closed loop
     - blocks extracted apart
     - 1.63 MHz
     - 1.82 MHz
     - 1.44 MHz
     - 1.24 MHz
     - 1.29 MHz
   * - unity-gain frequency, from the closed loop
     - whole strip
     - 1.64 MHz
     - 1.83 MHz
     - 1.44 MHz
     - 1.24 MHz
     - 1.29 MHz
   * - settling, every landing
     - blocks extracted apart
     - 2.57 us
     - 2.20 us
     - 3.28 us
     - 3.06 us
     - 3.62 us
   * - settling, every landing
     - whole strip
     - 2.57 us
     - 2.20 us
     - 3.28 us
     - 3.00 us
     - 3.62 us
   * - static error after settling
     - blocks extracted apart
     - 0.56 mV
     - 0.38 mV
     - 0.93 mV
     - 0.71 mV
     - 0.92 mV
   * - static error after settling
     - whole strip
     - 0.56 mV
     - 0.38 mV
     - 0.93 mV
     - 0.71 mV
     - 0.92 mV
   * - wake-up
     - blocks extracted apart
     - 6.42 us
     - 6.82 us
     - 6.11 us
     - 6.82 us
     - 6.15 us
   * - wake-up
     - whole strip
     - 6.30 us
     - 6.76 us
     - 5.95 us
     - 6.74 us
     - 6.07 us

On the whole strip the closed-loop phase margin is 0.5 to 0.7 degrees higher than on the blocks extracted apart, the settling within 0.06 us and the wake-up 0.08 us to 0.18 us shorter, so the wiring between the blocks, which lies in no block's extraction (0.05 fF on VR and 0.27 fF on VOUT, see Layout), does not lower the margins. How much of the difference comes from the well junctions that the strip's netlist lacks was not measured.

Bias sensitivity
----------------

``make bias-sensitivity`` runs the bench of every row that is not sampled (function, error50, error20, loop, settle, wake, supply, supply_off and noise) at ss_hot and ff_hot_wcs with IBIAS at 0.45 uA and 0.55 uA, 10 % either side of its stated 0.5 uA, on the extracted blocks (run outside CI on 2026-12-25 on the circuit of this release, the figures of ``signoff sim`` with ``--at ibias=0.45u,0.55u``).
The offset and settling_mismatch rows and the model were not rerun.
The 0.5 uA figures are those of the Specification table.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot, 0.45 uA
     - ss_hot, 0.55 uA
     - ff_hot_wcs, 0.45 uA
     - ff_hot_wcs, 0.55 uA
   * - wrong median picks (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - median error, inputs 50 mV apart (limit 5 mV)
     - 0.55 mV
     - 0.44 mV
     - 0.86 mV
     - 0.71 mV
   * - median error, two inputs 20 mV apart (limit 10 mV)
     - 0.47 mV
     - 0.37 mV
     - 0.78 mV
     - 0.64 mV
   * - phase margin (limit 50 deg)
     - 58.7 deg
     - 59.7 deg
     - 58.4 deg
     - 59.4 deg
   * - settling, slowest case (limit 4 us)
     - 3.48 us
     - 2.94 us
     - 4.06 us
     - 3.46 us
   * - 5 mV hand-over at mid-range
     - 2.62 us
     - 2.30 us
     - 3.83 us
     - 3.25 us
   * - static error printed by settle (budget 1 mV)
     - 0.71 mV
     - 0.70 mV
     - 0.96 mV
     - 0.87 mV
   * - wake-up (limit 10 us)
     - 7.49 us
     - 6.27 us
     - 6.74 us
     - 5.66 us
   * - supply current, active (limit 8 uA at tt)
     - 6.64 uA
     - 8.11 uA
     - 6.72 uA
     - 8.21 uA
   * - supply current, powered down at 85 C (limit 50 nA)
     - 0.14 nA
     - 0.14 nA
     - 0.65 nA
     - 0.65 nA
   * - output noise, 1 Hz to 1 MHz (stretch, 300 uV)
     - 278 uV
     - 239 uV
     - 270 uV
     - 232 uV
   * - output noise, 1 Hz to 100 MHz
     - 602 uV
     - 593 uV
     - 602 uV
     - 593 uV

Every row holds at both ends except two.
With IBIAS 10 % low the slowest settling case, the 6 mV landing from the upper clamp, takes 4.06 us at ff_hot_wcs, against 3.73 us at 0.5 uA, because gm1 falls with the bias and the crawl from the clamp goes as C1 over gm1.
With IBIAS 10 % high the supply current rises with it, to 8.21 uA at ff_hot_wcs, since every branch is a mirror of IBIAS.
Interpolating between the runs, every row holds with IBIAS from 0.46 uA to 0.53 uA, which is the tolerance this release states for the bias generator; signoff/pending keeps the 10 % tolerance open.
Over the 20 % span the slowest settling case moves 0.8 % (ss_hot, ff_hot_wcs) for each 1 % of bias, and the wake-up 0.9 %.

Model
-----

model/baomedi_model.py predicts the selector's static error for any three inputs, its offset sigma, its output noise and its hand-over time, from the characteristics of its blocks benched alone.
model/model_bench.py is the signoff bench ``model``: at the run's corner it simulates the block decks of model/ through the run's header and netlist, reads their tables, evaluates the model, and compares it with the whole selector.
It runs at tt in CI (``make model`` runs it alone), and ``make model-records`` runs it at tt, ss_cold and ff_hot with the records below; at ss_cold it has not finished (below).
No operating point of the whole selector enters a parameter: the whole selector is simulated only as the transistor side of the comparisons.

Unless a figure names another run, the figures of this section come from the model bench with its records, run outside CI on the extracted core: at tt in ``make model-records`` on commit 50ed4b5, and at ff_hot in ``make model-records`` on commit 79bf5c4.
Those commits differ in the rank bench only: at tt its held and free copies shared one deck, and from 79bf5c4 on they are two decks with the same sweeps (design notes).
The transistor hand-over points are those of the hand-over bench of ``make handover``, run at tt and ff_hot (and ss_cold) on commit df431b7.

There are no figures at ss_cold.
The records run there (``signoff sim signoff/baomedi.toml model --corner ss_cold --at records=1``) failed in the rank bench on commit df431b7, crawled there on 50ed4b5 and was stopped, and refused the rank table on 79bf5c4 (design notes).
On commit d0cbbe7 the rank bench ran, but the preamplifier bench crawled: at the levels 0.70 V and 1.30 V it had written 4 and 1 of its 27 tables after 28 and 20 minutes, falling back to gmin stepping at sweep point after sweep point, and the run was stopped.
A copy of those two decks with 1,000 Newton iterations a sweep point (the rank bench's fix) wrote about one table a minute, about 20 minutes a level, and was stopped too; signoff/pending lists the model at ss_cold.

Block benches
~~~~~~~~~~~~~

The core's extraction is flat, so the preamplifier and rank benches take the whole core as the run's netlist holds it (extracted in signoff/baomedi.toml) and hold its inner nets by sources; each block is benched as drawn, with the follower, the sample capacitor and the top level's wire loads on VR.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Deck
     - What is held
     - What it gives
   * - model/preamp.sp
     - one core with VR from a source, so the rank stage's own reference followers make the clamp gates P, GU and VRL from VR as in the loop; the first preamplifier's output V1 held by a source, with its rank-pair gate and C1 on it; INN (VFB) at the level L, INP at L + vd, the other two inputs 0.5 V below and above L
     - the output current I_p(vd, u) for 27 values of vd from -1 V to +1 V and u = V1 - VR from -0.45 V to +0.55 V in 5 mV steps, at 11 levels from 0.7 V to 1.7 V, with VR at F^-1(L); the transconductances, output admittance and reference admittance in AC; the input-referred noise density
   * - model/rank.sp
     - one core with VR from a source and the three rank gates together at VR + u
     - the current J(u, VR) = I_SUM - 3 I_B(u) that VR takes, for u from -0.45 V to +0.55 V and VR over the input range in 0.1 V steps; the clamp references P, GU and VRL against VR
   * - model/rank_free.sp
     - one core with the median rank gate at VM and the other two 0.25 V below and above it (about the clamp levels), VR free
     - VR against the median gate; the VR node's impedance; the stage's noise at VR
   * - model/follower.sp
     - the follower with its sample capacitor, VR from a source
     - VOUT = F(VR), its gain, its pole and its output noise
   * - model/preamp_offset.sp, model/rank_offset.sp
     - one schematic preamplifier (one schematic rank stage) with the kit's mismatch on in one device group only, 30 fixed seeds a group
     - the input difference at which the preamplifier drives no current into its output held at the median's distance from VR; the rank stage's u at which its pairs take I_SUM

The clamp gates come from the core's own followers on VR, so their leakage conductance does not load the benched output as it would with the gates on fixed sources (a benched gain of about 96 in the design review).
The mismatch benches take the schematics because the kit's mismatch can be switched by device group only there; the group offsets are the one place where the model reads a schematic.

Equations
~~~~~~~~~

- Each preamplifier settles where its output current is zero: ``I_p(V_IN,k - VOUT, V_k - VR; L) = 0`` gives ``V_k - VR = U(V_IN,k - VOUT)``, at a clamp for a large input difference.
- The rank stage settles where its pairs take I_SUM between them: ``sum_k I_B(U(V_IN,k - VOUT); VR) = I_SUM(VR)``.
- The follower closes the loop: ``VR = F^-1(VOUT)``, and VFB = VOUT.
- The model solves these for VOUT by bisection; the static error is ``e = VOUT - median(V_IN)``.
- Offset: ``sigma^2 = sum_g sigma_g^2`` over the device groups (input pairs, PMOS mirrors, folding sinks, every other preamplifier device, and the rank stage, whose u offset is referred to the input through the preamplifier's gain), each sigma_g from 30 samples of the block alone.
- Noise: at the preamplifier's output ``Y_out V_k - Y_r VR + G_m,inn VOUT = G_m,inp (V_IN + v_p)``, with ``VR = G_r V_k + v_r`` and ``VOUT = F VR + v_f``; the three equations are solved at each frequency, the sources add in power, and the output density is integrated from 1 Hz to 1 MHz.
- Hand-over: from the loop's settled state before a step, an ODE of the nodes that the step leaves behind (model/baomedi_model.py, HandOver). Each output V_k carries its own capacitance C_w, coupled to the other outputs' lanes, with C1 behind the zero resistor R, so that V_k = V_C1 + R I_R. The lower clamp's mirror gate CD charges back through its diode toward where it settles, and the mirror puts the difference into the output. After a rising step the input pair's tail T recharges on I_tail while the pair takes exp((T - T*)/n U_T) of it, each half at most its folding sink's current, and the INP half reaches the output through the PMOS mirror's pole. CD follows the tail and the output through their couplings, and VOUT takes the input lanes' and the tails' couplings besides the follower's G_F (F(VR) - VOUT), with ``C_VR dVR/dt = I_SUM - sum_k I_B(V_k - VR)`` on VR and each input following its step through the column's 40 ns. Integrated in steps of at most 10 ns over the settle bench's 13.9 us window, the time is the last return of VOUT into the 2 mV band around the new median.
  Every part comes from the block benches at the corner. At tt (ff_hot): C_w 104 fF (104 fF), C1 147 fF (132 fF) from Z1's ratio to V1, R 156 kOhm (103 kOhm) from a current into Z1, C_CD 42 fF (43 fF), the lanes 20.1 fF (V1 to V2) and 12.7 fF (V2 to V3), the mirror's pole 25.5 ns (29.5 ns), C_VR 103 fF (102 fF), and tau_F 19.2 ns (20.8 ns) at the follower's -45 degree point interpolated in log frequency (``signoff sim signoff/baomedi.toml model --corner tt,ff_hot`` on commit 7dc0ac3, outside CI for ff_hot).
  C_out (C1 and the node's own capacitance) comes from the preamplifier's output admittance, C_VR from the VR node's impedance and tau_F from the follower's pole: 0.238 pF, 74 fF and 20 ns at tt (``make model``, commit e55c6da).

Blocks
~~~~~~

Each cell gives the figure at output levels of 0.7 V, 1.2 V and 1.7 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity (model bench)
     - tt
     - ff_hot
   * - VR for VOUT at the level (follower)
     - 1.249, 1.756, 2.263 V
     - 1.130, 1.637, 2.144 V
   * - follower gain
     - 0.986, 0.987, 0.987
     - 0.986, 0.987, 0.987
   * - median output's distance from VR, V_k - VR (rank stage)
     - -13.8, -8.3, -2.9 mV
     - -20.4, -14.9, -9.7 mV
   * - rank gain dVR/dV_k
     - 0.989, 0.990, 0.989
     - 0.989, 0.990, 0.990
   * - P - VR (upper clamp reference)
     - 28.7, 32.4, 35.6 mV
     - 25.9, 29.4, 32.7 mV
   * - VR - VRL (lower clamp reference)
     - 160.9, 158.0, 157.0 mV
     - 190.8, 186.0, 183.6 mV
   * - preamplifier input offset at the median's distance from VR
     - -0.122, -0.077, -0.030 mV
     - -0.337, -0.285, -0.236 mV
   * - preamplifier gm
     - 3.15 uS
     - 2.66 uS
   * - preamplifier output conductance with VR held
     - 24.0, 22.9, 22.0 nS
     - 24.1, 23.3, 22.5 nS
   * - clamped output, from VR
     - -264, -258, -255 mV and +245, +247, +250 mV
     - -314, -304, -299 mV and +274, +276, +279 mV
   * - largest output current, sinking and sourcing
     - 261 nA, 261 nA
     - 263 nA, 264 nA

The static error is set almost wholly by the preamplifier's offset at the median's distance from VR, with its sign turned: the clamps' leakage at that distance, referred to the input.
The output conductance with VR held (gm over it is a gain of about 140) is not the loop's: in the loop the clamp references follow VR, and the model reads the current against V_k - VR, so the leakage enters as that offset and not as a lost gain.
The rank stage's model, J read back against the free copy's VR over the median gate, agrees within 0.010 mV at tt and 0.014 mV at ff_hot over the VR that its table spans (the runs printed 0.0095 mV and 1.04 mV from a fixed window of 1.3 V to 2.4 V, which at ff_hot ran past its table's 2.3 V; the figures here are the same check over each table, recomputed from the runs' tables by the bench's code of commit 6512ec6).

Agreement
~~~~~~~~~

The bench compares the model with the whole selector's operating point on 53 input sets: the five error50 sets, the eight error20 sets, and 40 triples drawn uniformly over 0.7 V to 1.7 V with seed 2026, from which no parameter was taken.
Beside the model it prints two models that know nothing: the null model, whose output is the median of the inputs (an error of zero), and the model with its error's sign swapped.
The bench ends with an error when the model misses a tenth of the null model's disagreement, a bar that both of those models miss (the swapped model disagrees about twice as much as the null model); tests/test_model.py holds the bar on the 53 sets of a tt run (tests/cases/model_agreement.json).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure, 53 input sets
     - tt
     - ff_hot
   * - model against transistors, largest difference (agreement_mv)
     - 0.0004 mV
     - 0.0004 mV
   * - null model against transistors (null_agreement_mv)
     - 0.128 mV
     - 0.361 mV
   * - sign-swapped model against transistors (swapped_agreement_mv)
     - 0.256 mV
     - 0.722 mV
   * - worst static error, model and transistors
     - 0.1280 mV, 0.1280 mV
     - 0.3612 mV, 0.3608 mV

On the schematic selector at tt (a run of the model bench with ``--schematic`` during the design, not kept) the model also agreed within 0.0004 mV.

Offset and noise
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Offset sigma (model bench)
     - tt
     - ff_hot
   * - input pairs
     - 1.385 mV
     - 1.392 mV
   * - PMOS mirrors
     - 2.214 mV
     - 2.299 mV
   * - folding sinks
     - 1.522 mV
     - 1.678 mV
   * - every other preamplifier device
     - 0.035 mV
     - 0.041 mV
   * - rank stage, referred to the input
     - 0.041 mV
     - 0.050 mV
   * - model, root sum of squares
     - 3.02 mV
     - 3.17 mV
   * - whole selector, 30 fixed seeds (operating point)
     - 2.61 mV
     - 2.67 mV

The model's sigma is 16 % and 19 % above the whole selector's 30 samples; 30 samples put a sample sigma within about 26 % of the true one (95 %), and each group's sigma is itself from 30 samples.
The offset row's own 30 samples at tt give 2.58 mV (signoff run of commit b73d6d9).
The model's output noise from 1 Hz to 1 MHz is 193 uV at tt (``make model`` on commit e55c6da, where the rank stage's free copy has a bias block of its own) and 239 uV at ff_hot, against 197 uV and 244 uV from the noise bench (signoff run of commit b73d6d9); the tt records run of commit 50ed4b5, whose free copy shared its bias lines with the held copy, gave 189 uV.

Hand-over
~~~~~~~~~

The model integrates the hand-over of the settle bench's own landings, cases 11 to 26 with both of their edges (see Equations).
The table compares it with the settle bench, in us to the last exit from 2 mV of the median: at tt both from the CI run of commit 7dc0ac3, at ff_hot from ``signoff sim signoff/baomedi.toml model settle --corner ff_hot`` on the same commit, outside CI, every block extracted.

.. list-table::
   :header-rows: 1

   * - Case, model / transistors
     - 1 mV
     - 2.2 mV
     - 2.5 mV
     - 3 mV
     - 4 mV
     - 5 mV
     - 6 mV
     - 10 mV
   * - tt, leaves the lower clamp, rising near the top
     - 0.10/0.12
     - 0.08/0.10
     - 0.08/0.10
     - 0.39/0.09
     - 0.47/0.47
     - 1.28/1.17
     - 1.81/1.73
     - 1.97/1.91
   * - tt, the step back of those cases
     - 0.80/1.10
     - 0.85/1.13
     - 0.86/1.14
     - 0.88/1.15
     - 0.90/1.16
     - 0.91/1.17
     - 0.93/1.18
     - 0.99/1.21
   * - tt, leaves the upper clamp, falling near the bottom
     - 0.06/0.07
     - 0.15/0.06
     - 0.18/0.15
     - 0.22/0.17
     - 2.14/2.11
     - 2.60/2.58
     - 2.68/2.65
     - 2.42/2.40
   * - tt, the step back of those cases
     - 0.45/0.43
     - 0.47/0.46
     - 0.48/0.47
     - 0.48/0.47
     - 0.49/0.48
     - 0.50/0.49
     - 0.51/0.49
     - 0.53/0.54
   * - ff_hot, leaves the lower clamp, rising near the top
     - 0.12/0.60
     - 0.10/0.12
     - 0.10/0.12
     - 0.09/0.11
     - 0.40/0.23
     - 0.46/0.45
     - 1.25/1.06
     - 2.13/2.06
   * - ff_hot, the step back of those cases
     - 0.99/1.27
     - 1.05/1.30
     - 1.07/1.31
     - 1.08/1.32
     - 1.11/1.35
     - 1.13/1.36
     - 1.15/1.38
     - 1.25/1.43
   * - ff_hot, leaves the upper clamp, falling near the bottom
     - 0.06/0.33
     - 0.15/0.17
     - 0.17/0.18
     - 0.21/0.19
     - 2.70/2.69
     - 3.31/3.28
     - 3.39/3.37
     - 3.17/3.15
   * - ff_hot, the step back of those cases
     - 0.69/0.69
     - 0.73/0.73
     - 0.73/0.73
     - 0.74/0.74
     - 0.75/0.75
     - 0.76/0.76
     - 0.77/0.77
     - 0.82/0.84

Leaving either clamp the model lands within 0.2 us of the transistors at 29 of the 32 landings at tt and ff_hot, and its slowest landing is 0.03 us above the transistors' slowest: 2.68 us against 2.65 us at tt and 3.39 us against 3.37 us at ff_hot, both 6 mV from the upper clamp.
It misses at three landings where the transistors' output stays within 0.6 mV of the band's edge for a few hundred ns after the input's step, and the model's output runs 0.5 mV to 1.5 mV low in that time: 3 mV from the lower clamp at tt (0.39 us against 0.09 us), and 1 mV from the lower and the upper clamp at ff_hot (0.12 us against 0.60 us, and 0.06 us against 0.33 us).
On the step back of the lower-clamp cases the model is 0.22 us to 0.30 us fast at tt and 0.19 us to 0.27 us at ff_hot.
There the falling input's INP half overloads its folding node while the tail falls 1 V and holds its output about 140 mV under its clamp for 0.2 us more, and that output's late return lifts VOUT out of the band once more through the 20 fF between the lanes; the model caps that half at its sink but keeps no charge on the folding node.
The model's error on the hand-over is therefore up to 0.3 us at the edge of the band and 0.2 us elsewhere, and its hand-over times are kept off the settling budget: the settling row is judged on the transistors alone.

Records
~~~~~~~

The records are made by the model bench's records mode (``make model-records``, outside CI), and scripts/model_plots.py draws doc/model_error_map.png, doc/model_spacing.png, doc/model_handover.png and doc/model_offset.png from them.

.. image:: model_error_map.png

The static error over the whole input range on a 10 mV grid from 0.7 V to 1.7 V: 176,851 sorted input sets, each standing for its six orders, since the model's three preamplifiers are the one benched (the core's first); the differences between the drawn preamplifiers are not in the model.
The map gives the worst error for each median and spacing of the nearest input.
The worst set is two inputs equal at 0.70 V with the third at 1.70 V at both corners: +0.553 mV at tt and +0.917 mV at ff_hot, where the whole selector's operating point gives +0.552 mV and +0.915 mV.
With two inputs equal, both of their preamplifiers sit at the median's place in the rank stage, and their outputs move from the distance at which the clamps' leakage was budgeted for one median input; the error is largest at a spacing of zero (signoff/pending).

.. image:: model_spacing.png

The error against the spacing of the two nearest inputs, from 1 mV to 100 mV, for medians of 0.8 V, 1.2 V and 1.6 V with the nearest input above or below, as a model curve beside the whole selector's operating point at 1, 2, 5, 10, 20, 50 and 100 mV.
The model and the transistors differ by 0.0011 mV at most at tt and 0.0012 mV at ff_hot.

.. image:: model_handover.png

The hand-over time against landing from the model (lines) beside the transistor points of ``make handover`` (markers), as in the table above.

.. image:: model_offset.png

10,000 draws of the model's offset (seed 7, one normal draw for each device group's sigma) beside the whole selector's 30 fixed-seed samples (seeds 1 to 30): sigma 2.98 mV against 2.61 mV at tt and 3.13 mV against 2.67 mV at ff_hot.

The planted fault mirror_cascode_gate moves the model through the preamplifier bench: on a copy of commit df431b7 with the fault applied (``make model-fault``, tt, outside CI) the preamplifier's offset at 1.2 V moves from -0.077 mV to +25.8 mV and its gm from 3.15 uS to 2.74 uS, the model's worst static error over the 53 sets from 0.128 mV to 26.14 mV against the transistors' 25.54 mV (agreement 0.60 mV, null model 25.54 mV), and every hand-over of the bench takes its whole 30 us window.

Loop
----

The loop gain is measured by Middlebrook's general method at the break between VOUT and VFB: a series voltage source and a shunt current source inject in turn, and T = (Tv Ti - 1)/(Tv + Ti + 2).
A voltage source alone reads the loop only while the follower's output impedance (about 40 kOhm) is small against the VFB lane and gates near the crossover, which on the strip it is not, so the bench prints that figure beside the general one as a check of the method.
It is measured in five states, each with the median on VIN2's preamplifier or with two or three inputs equal: one median input, two inputs equal, three inputs equal and the median at 0.75 V and 1.65 V.
The loop bench builds the top level with the same loads as cells/baomedi.spice (the assembly's wiring and the modelled well junctions), and takes its clamp probes' NB, PD and PD_B through copies.
The VR pole is taken with the loop closed and the median input driven, because VR couples to the VFB lane, which the injection drives apart from VOUT (design notes).
The table gives the worst of those states at each corner, not the selector's worst state (see the paragraphs after it), from ``signoff sim signoff/baomedi.toml loop loop_closed`` at the five corners on the circuit of this release, every block extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - phase margin, general method
     - 58.0 deg
     - 62.9 deg
     - 53.5 deg
     - 59.2 deg
     - 59.0 deg
   * - phase margin, voltage injection alone
     - 61.4 deg
     - 66.7 deg
     - 56.9 deg
     - 62.4 deg
     - 62.3 deg
   * - phase margin, loop_closed
     - 56.7 deg
     - 61.5 deg
     - 52.3 deg
     - 58.0 deg
     - 57.8 deg
   * - unity-gain frequency
     - 1.73 MHz
     - 2.04 MHz
     - 1.51 MHz
     - 1.32 MHz
     - 1.38 MHz
   * - DC loop gain
     - 75.4 dB
     - 76.0 dB
     - 75.2 dB
     - 77.1 dB
     - 75.2 dB
   * - VR pole, loop closed
     - 6.86 MHz
     - 7.83 MHz
     - 5.91 MHz
     - 5.54 MHz
     - 5.76 MHz
   * - follower (VOUT) pole
     - 5.83 MHz
     - 6.44 MHz
     - 5.17 MHz
     - 4.49 MHz
     - 4.55 MHz
   * - PMOS mirror pole
     - 5.74 MHz
     - 6.63 MHz
     - 4.88 MHz
     - 4.76 MHz
     - 4.88 MHz
   * - clamp current into the median output, upper and lower
     - 0.31, 0.45 nA
     - 0.25, 0.35 nA
     - 0.34, 0.54 nA
     - 0.50, 0.30 nA
     - 0.34, 0.54 nA

Each preamplifier output's MIM goes to VSS through 142 kOhm of rhigh, three 16 um segments, which puts a zero near 4 f_u and a pole from the resistor and the output's own wiring near 12 f_u (design notes, Phase margin by the general method).
The VR pole lies at 3.8 to 4.2 times the unity-gain frequency, short of the 5.5 times of the phase budget, the follower pole at 3.2 to 3.4 times and the mirror pole at 3.2 to 3.6 times; in the bench's states the zero more than pays for them.
With the median on VIN1's preamplifier (VIN1 = 1.2 V, VIN2 = 0.9 V, VIN3 = 1.5 V), a state that the bench does not set and CI does not measure, it does not: the extracted blocks keep several degrees less than in the bench's states at every corner, at the 50-degree limit at ff_hot and below it at the sf, 85 C, 3.6 V crossing with bcs passives.
On the schematic, on which the specification holds the row, that state also keeps less margin than the bench's states and still meets the row.
Those statements come from a run outside CI with the bench's break, loads and method, whose deck is not in the project.
The likely cause, not isolated by a run, is that preamplifier 1, cut for its longer lane, has the smallest MIM (9.76 um square, against 10.2 um and 10.61 um), so its zero lies highest and adds the least phase near the crossover.
loop_closed takes T = H/(1 - H) from the closed loop with the median input driven and reads 1.1 to 1.4 degrees below the general method at every corner; the design notes give the likely cause.
Each preamplifier output carries about 0.23 pF with its wiring along the strip, which puts the unity-gain frequency at 1.32 MHz or more at 85 C for the hand-over.
The clamp currents are those of the median preamplifier's clamp copies in the states with the median at 1.2 V, 0.75 V and 1.65 V, the largest of the three.
The DC loop gain is lower than the 80 dB of the plan because the clamps' references follow VR with a gain a little off one, so part of the clamps' leakage conductance loads V_k.

The lower clamp is a feedback loop of its own, in which the NMOS pair compares V_k with VRL and its 3:1 mirror drives V_k.
The loop bench takes its loop gain from preamplifier 1 in the state with VIN1 = 0.9 V, 0.3 V below the output, where the input pair is fully switched and V_k follows VRL through the clamp alone.
With unity feedback the loop gain is h/(1 - h), where h = V_k/VRL in the AC run that drives current into VR.
The bench also steps VIN1 by 0.3 V from the state with two equal inputs at 1.2 V into each clamp, and prints how far V_k passes its final level, relative to its move against VR.
The figures below come from the same run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - lower clamp phase margin
     - 77.9 deg
     - 81.0 deg
     - 75.8 deg
     - 79.8 deg
     - 80.3 deg
   * - lower clamp unity-gain frequency
     - 1.32 MHz
     - 1.52 MHz
     - 1.13 MHz
     - 1.03 MHz
     - 1.04 MHz
   * - lower clamp overshoot
     - 36.6 %
     - 37.3 %
     - 37.2 %
     - 27.8 %
     - 28.2 %
   * - upper clamp overshoot
     - 3.2 %
     - 2.0 %
     - 5.2 %
     - 3.6 %
     - 3.4 %

The overshoot of the lower clamp comes from its turn-on.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall by a threshold on the pair's 0.125 uA tail while V_k keeps slewing.
With the 8:1 pair the reference half takes the tail only once V_k has passed VRL by n U_T ln 8 more. On the strip the overshoot is 28 % to 38 %, against 18 % to 28 % with the core drawn 112 um across (commit b73d6d9); the cause of that rise was not isolated, and the clamp's phase margin stays above 75 degrees.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.
At the seven corner crossings of crossings.rst, where the loop bench ran again outside CI on the circuit of this release, the lowest phase margin of its states is 53.4 degrees (sf, 85 C, 3.6 V, bcs), which is not the worst state (above), and the lower clamp keeps 75.0 degrees or more and overshoots by 50.9 % at most, at ff, -20 C and 3.6 V with bcs passives.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V, with every block extracted (run outside CI on 2026-12-25 on the circuit of commit c1f206c).
The error stays below 0.52 mV (0.517 mV), and its largest value is at the corners of the curve where two inputs are equal, because there the two preamplifier outputs share the rank current and each sits about n U_T ln 3 from VR, nearer one of its clamps.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
Its clamp's current carries it toward VR until that current falls to gm1 times the landing, and from there it crawls on gm1 times the landing alone.
The crawl is C1 s ln(landing / e_leak) / (gm1 x landing), where s is the clamp's slope (n U_T for the lower clamp, U_T for the source-driven upper clamp) and e_leak its leakage at the median referred to the input, so the worst landing lies near 4 mV to 6 mV.
Below 3 mV the output starts within 1 mV of the 2 mV band and needs to move less than the crawl delays it.
The plot gives the time from the input step to the last exit of VOUT from 2 mV of the new median, as the settling row measures it, for landings from 1 mV to 50 mV near the top of the range (rising step from the lower clamp), near the bottom (falling step from the upper clamp) and at mid-range in both directions (0.5 V steps).
It is made by ``make handover`` (benches/handover.sp at the five corners, run outside CI on 2026-12-25 on commit b73d6d9, with the core extracted), an older record that was not run again on the strip; the settle bench's landings of the signoff run give the present figures.
The slowest cases are 2.26 us at tt, 2.01 us at ss_cold (5 mV), 2.75 us at ff_hot, 2.92 us at ss_hot (top, rising) and 3.19 us at ff_hot_wcs, each a 6 mV landing near the bottom of the range leaving the upper clamp unless marked.
Landings of 3 mV or less take 0.5 us or less at every corner.
``make handover-fine`` sweeps 2.2 mV to 10 mV in 0.5 mV steps at ss_hot (same run): the slowest landing is 6.7 mV near the top (2.94 us), 2.2 mV to 3.2 mV take 0.53 us or less, and the time rises from 3.7 mV to its peak near 6 mV to 7 mV, so the slowest landing does not move toward the 2 mV band with the clamps at their present currents.
The settle bench holds the landings of 1, 2.2, 2.5, 3, 4, 5, 6 and 10 mV near both ends in the row itself, and prints the 5 mV landing at mid-range beside it (2.50 us, 2.19 us, 3.17 us, 2.45 us and 3.51 us at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs in the signoff run).
The output passes up to 13.5 mV from the new median on the way (settle bench, peak error of the 10 mV landings, at ff_hot), because the 1 V step of the input couples into the loop before the hand-over.

Hand-over under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

benches/handover_mismatch.sp runs the settle bench's hand-over landings of 3, 4, 5 and 6 mV from both clamps over fixed-seed mismatch samples of the kit's statistical models, one run a sample.
Each landing is timed from its input step to the last exit of VOUT from 2 mV of that sample's own final value, taken 13.9 us after the step, since a sample's offset moves the final value by a few millivolts.
The settling_mismatch row holds mean plus 3 sigma of each sample's worst landing to 4 us over 16 samples at ff_hot_wcs, in CI.
``make handover-mismatch`` adds tt and ss_hot as records (benches/handover_mismatch.toml, outside CI).
The figures below come from that target, run on 2026-12-25 on the circuit of this release with every block extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot_wcs (the row)
   * - worst hand-over of each sample, least to greatest
     - 1.61 us to 3.36 us
     - 1.72 us to 3.76 us
     - 2.02 us to 4.07 us
   * - mean and standard deviation of those worst times
     - 2.21 us, 0.46 us
     - 2.74 us, 0.46 us
     - 2.76 us, 0.59 us
   * - mean plus 3 sigma (limit 4 us at ff_hot_wcs)
     - 3.57 us
     - 4.10 us
     - 4.53 us
   * - samples whose worst landing takes more than 4 us
     - 0 of 16
     - 0 of 16
     - 1 of 16
   * - the slowest case at nominal matching (settle bench, to 2 mV of the median)
     - 2.65 us
     - 3.19 us
     - 3.73 us

The row is not met and stays open in signoff/pending.
The samples' spread comes mostly from the preamplifiers' input offsets, which move a 3 mV to 6 mV landing across the whole 1 mV to 15 mV sweep, while the clamp-setting devices add about 0.2 us a sigma at most (XMF1) and 0.1 us (XMCU); the design notes (Hand-over under mismatch) keep the sensitivities and the three attempts, none of which lowered the figure.
The final value is not quite final: on the first attempt's netlist the output still moved up to 0.57 mV over the last 2 us of the window in 21 of the 128 cases at ff_hot_wcs, as the old median's preamplifier creeps into its clamp, and timed against the value 39.9 us after the step that netlist read 4.95 us instead of 5.47 us.

Noise spectrum
--------------

.. image:: noise.png

The output noise density with the inputs at 0.9 V, 1.2 V and 1.5 V, from the noise bench at the five corners on the extracted blocks (``signoff sim signoff/baomedi.toml noise`` at the five corners and scripts/noise_plot.py, as ``make noise`` runs them, outside CI on 2026-12-25 on the circuit of this release).
Flicker noise sets the density below a few kHz, and above it the density is flat up to the peaking near the loop's unity-gain frequency.
The row integrates 1 Hz to 1 MHz, but the column ADC samples the noise up to the follower's bandwidth.
The noise bench therefore also prints the output noise from 1 Hz to 100 MHz, which the ADC's noise budget must take.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - 1 Hz to 1 MHz (the row)
     - 196 uV
     - 159 uV
     - 248 uV
     - 257 uV
     - 249 uV
   * - 1 Hz to 100 MHz
     - 548 uV
     - 483 uV
     - 640 uV
     - 597 uV
     - 597 uV

The row's band is noisiest at the hot corners, 257 uV at ss_hot against the 300 uV stretch limit.
Most of the full-band noise lies in the peaking between 1 MHz and a few MHz; the zero under each C1 damps that peaking, so the full-band noise at tt is 548 uV with its resistors, which add their own thermal noise, against 576 uV with them shorted on a copy of the netlist (design notes).
ngspice's .noise is a small-signal estimate at the operating point. The integrals of the plotted spectra agree with the bench's figures within 0.5 %.

Current budget
--------------

The branch currents are set by mirror ratios from IBIAS in units of 0.125 uA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Design current
   * - IBIAS diode, PB generator, NCAS and PCAS lines
     - 1.0 uA
   * - NBF line, three units so that it charges the sink gates quickly at wake-up
     - 0.375 uA
   * - three preamplifiers, tail 0.25 uA and sinks of 2 x 0.375 uA
     - 2.25 uA
   * - clamp references (XMF1 0.19 uA, XMF3 and the replica 0.19 uA, XMF2 0.06 uA) and lower-clamp tails (3 x 0.125 uA)
     - 0.81 uA
   * - three rank tails of 0.5 uA
     - 1.5 uA
   * - follower sink
     - 1.0 uA
   * - the two clamped preamplifiers, 0.25 uA each
     - 0.5 uA

The branches add up to 7.44 uA.
The supply bench of the signoff run measures 7.44 uA at tt, counted as I(VDD) plus I(IBIAS) with IBIAS at exactly 0.5 uA, and its split between branches has not been measured.
In power-down the supply_off bench of the same run measures 0.24 nA at tt and 85 C.
Every node's level in power-down is listed in power_down.rst.

Layout
------

.. image:: strip_layout.png

The selector is drawn as one column strip, 20.00 um wide and 557.82 um long (11,156 um2); the picture has the inputs at the left end and VOUT at the right.
Each block is drawn by its own script in layout/ from the kit's SG13_dev PCells, and layout/baomedi.py places the four blocks along the strip with a 1 um gap between neighbours (``make layout``).
Every net between blocks keeps one x along the strip, on a Metal4 lane that each block draws over its height wherever it uses the net, so abutment wires the blocks; the assembly adds only the bridges across the gaps, the input lanes past the enable and bias blocks, and the four Metal5 rails.
The rails and lanes stay 0.35 um or more inside the strip's sides and every well of a signal net at least 0.78 um, so strips abut side by side; layout/strip.py holds the rails' and lanes' positions.
The MIM capacitors sit over the transistors on Metal5 and TopMetal1.

.. list-table::
   :header-rows: 1

   * - Block (script)
     - From the input end
     - Length
     - Contents
   * - baomedi_enable (layout/baomedi_enable.py)
     - 0 um
     - 5.30 um
     - the two inverters in one row
   * - baomedi_bias (layout/baomedi_bias.py)
     - 6.30 um
     - 29.62 um
     - four rows with L along the strip: the NB line's units, the switches, the 10 um diodes, and the PMOS line's units
   * - baomedi_core (layout/baomedi_core.py)
     - 36.92 um
     - 491.50 um
     - the three preamplifiers one after another in one orientation (124.3 um each, each with its MIM's three resistor rows), then the rank stage (118.6 um)
   * - baomedi_follower (layout/baomedi_follower.py)
     - 529.42 um
     - 28.40 um
     - the sink, the follower in the kit's isolated p-well and the 0.5 pF sample capacitor over them

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position (x across the strip)
   * - VIN1, VIN2, VIN3
     - Metal4
     - 3.0 um, 3.5 um and 4.0 um, at the input end
   * - VOUT
     - Metal4
     - 2.0 um, at the output end
   * - IBIAS
     - Metal5
     - 0.35 um to 0.65 um, the whole length
   * - VSS
     - Metal5
     - 1.0 um to 2.0 um, the whole length
   * - VDD
     - Metal5
     - 18.0 um to 19.0 um, the whole length
   * - EN
     - Metal5
     - 19.35 um to 19.65 um, the whole length

Each preamplifier's output crosses the preamplifiers above it to the rank stage, so a lane's coupling to its neighbours (about 0.17 fF/um at the least spacing) decides what the long nets carry.
VOUT runs between the VSS lane and an empty lane, VR beside PCAS, which the rank stage and the follower do not use, and an empty lane, and each V_k between two empty lanes; a lane ends where its net does.
``signoff extract`` of the core (commit c1f206c) puts 28 fF of wiring on VR, 84 fF, 70 fF and 57 fF on V1, V2 and V3, 108 fF on GU, 89 fF on VRL, 128 fF on P and 31 fF on each tail, against 23 fF, 37 fF to 40 fF, 45 fF, 54 fF, 67 fF and 19 fF in the core drawn 112 um across before.
C1 is therefore one MIM an output in the core's schematic, cut by that output's wiring (9.76 um, 10.2 um and 10.61 um a side), so each output carries about the 0.23 pF that it did (design notes, Preamplifier outputs along the strip).

.. list-table::
   :header-rows: 1

   * - Devices
     - Placement
   * - input pair XM1, XM2
     - four fingers of 10 um in ABBA order across the strip with a dummy at each end, in an n-well of their own on T
   * - PMOS mirror XML1, XML2
     - a cross-quad of 5 um fingers over two rows (1 2 and 2 1), with a dummy at each row end
   * - folding sinks XMS1, XMS2
     - the two sink stacks in ABBA order along the strip, one segment a row (2B, 1B, 1A, 2A), each between dummies
   * - rank pairs XMA, XMB
     - each pair in a row of its own, halves in ABBA order with a dummy at each end
   * - rank tails XMT1 to XMT3
     - common-centroid over three rows (1 2, 3 3, 2 1)
   * - I_SUM units XMU1 to XMU3
     - common-centroid over three rows (1 2, 3 3, 2 1) with a dummy at each row end
   * - clamp devices
     - in the bottom rows of each preamplifier; the upper clamp XMCU in an n-well of its own on P; the lower clamp pair as eight 1 um fingers on V_k around the one on VRL over two rows
   * - upper clamp replica XMRU
     - six fingers of 6 um in an n-well of its own on P, in the rank stage's lowest row
   * - reference follower and diodes XMF1, XMF2, XMF3
     - XMF1 and XMF3 in one row beside their sinks, XMF2 as four fingers of 9 um in the next
   * - bias mirrors
     - each line's units side by side in one row and one orientation with a dummy at each end, lying with L along the strip, each diode next to the units it sets
   * - follower XMF, sink XMS and sample capacitor
     - XMF as four fingers in the kit's isolbox with its body on VOUT, the sink as eight 1.5 um by 6 um units in one row, and the 13.6 um by 24.51 um cap_cmim over both

The n-wells on signal nets end 0.62 um past the first and last active of their row: the wells on P (the three upper clamps and the replica) total 168 um2 with 100 um of edge, and each input pair's well on its tail 197 um2 with 58 um of edge (``make layout`` prints them).
Those nets are ports of the core (P, TP1 to TP3), because no extraction of the kit gives a well's junction: the extract section of the kit's Magic technology leaves well capacitance to be done, and the MOS models carry no well diode.
The top level therefore models each well by the kit's deep n-well diode ddnwpsub at its drawn area and perimeter, an estimate of the n-well to substrate junction, and ``make wells`` (run in CI) fails when the two differ by more than 1 %.
The follower's isolated p-well is modelled the same way, by the kit's isolbox junctions at the drawn well (the ring's n-well is drawn 0.38 um wider each side for NW.e1 under ThickGateOx); signoff's LVS has no isolbox device, so the ring is not compared (signoff/pending).

The wiring that lies in no block's extraction is the assembly's: ``make wire-loads`` subtracts the blocks' extracted capacitance of each net from the whole selector's (scripts/wire_loads.py on the strip of commit 7dc0ac3), and the top level's loads in cells/baomedi.spice take these values.

.. list-table::
   :header-rows: 1

   * - Net
     - Whole selector extracted
     - Blocks extracted alone
     - Assembly's wiring
   * - VR
     - 35.92 fF
     - 35.87 fF
     - 0.05 fF
   * - VOUT
     - 162.46 fF
     - 162.19 fF
     - 0.27 fF
   * - NB, NBF, NCAS, PB, PCAS
     - 114.5 fF to 244.4 fF
     - 114.3 fF to 243.7 fF
     - 0.19 fF to 0.66 fF
   * - PD, PD_B
     - 196.11 fF, 165.83 fF
     - 190.25 fF, 165.28 fF
     - 5.86 fF, 0.55 fF
   * - IBIAS, EN
     - 104.37 fF, 105.67 fF
     - 7.30 fF, 6.39 fF
     - 97.07 fF, 99.27 fF (the rails along the strip)

The project's own measurement (scripts/layout_rules.py, the rules bench of signoff/baomedi_whole.toml and signoff/baomedi_core.toml in the signoff run) puts the farthest point of any N+ area outside an n-well of the whole strip 18.23 um from a substrate tie (the core alone: 10.46 um), against 20 um, and finds no spacing below the wide-metal rules on Metal1 to Metal5 or TopMetal2.
The wide metal of the strip is its VSS and VDD rails, 1 um wide on Metal5, and the Metal5 plates of the MIM capacitors, which keep 0.6 um from the rails.

Planted faults
--------------

Each planted fault is a patch under tests/faults/, which signoff applies to a copy of the project before it rebuilds the layout and reruns the row or check that must catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by, in the signoff run
   * - isum_five_units
     - I_SUM built from five units of I_SS/2, schematic and layout
     - function row, 24 wrong picks at every corner (the maximum is passed)
   * - mirror_cascode_gate
     - the cascode of the mirror's output side with its gate on D1 instead of PCAS, schematic and layout
     - error50 row, 21.1 mV to 35.1 mV over the five corners. Through the preamplifier bench the model's worst static error moves from 0.128 mV to 26.1 mV at tt (``make model-fault`` on commit df431b7, outside CI; see Model)
   * - input_finger_gate
     - one finger of an input pair strapped to the wrong input in the layout
     - LVS of signoff/baomedi_core.toml
   * - bias_bridge_slip
     - the bridge list between the bias block and the core names NB twice and NBF not at all, so the core's folding-sink line is left open in the assembly
     - LVS of signoff/baomedi_whole.toml

Integration notes
-----------------

- IBIAS takes 0.5 uA from a generator referred to VDD, and every figure here is simulated with exactly 0.5 uA into the pin. Each 1 % of bias error moves the settling time by about 0.8 % and the wake-up by about 0.9 % (see Bias sensitivity). The generator must stop when EN is low. The series switch opens the pin in power-down, and a generator left running drives the pin to its own compliance; the benches model that with a 100 MOhm return to VDD that is connected only in power-down.
- EN is a full-swing input. It drives the enable inverters, so every switch sees the rail on its gate.
- The sample capacitor and the follower are inside the IP, drawn in the follower block. The benches load VOUT with the 0.5 pF and its extracted wiring only, so any capacitance that the ADC adds at VOUT lowers the follower pole and must be checked against the phase margin. At ff_hot the extracted selector has no phase margin to spare for it: with the median on VIN1's preamplifier it is at the 50-degree limit already (see Loop).
- The benches drive each input through 20 kOhm and 2 pF, a column line. Other sources have not been simulated.
- The settling row holds every landing, down to 1 mV from the old output, at the five corners, 3.73 us at worst (ff_hot_wcs). Under mismatch a hand-over can take longer, and the settling_mismatch row is not met (mean plus 3 sigma 4.53 us at ff_hot_wcs, see Hand-over under mismatch), so a column ADC that samples 4 us after a step must allow for the occasional slow hand-over. IBIAS must stay within 0.46 uA to 0.53 uA for every row to hold (see Bias sensitivity).
- The selector has no clocked logic, so it needs no clock, reset or digital timing.

Reliability exception
---------------------

The kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more, and VDD reaches 3.6 V.
While the selector runs, only the enable inverters and the park switches, whose gates sit on a rail, see up to VDD across their gate oxide.
In power-down VDD lies across the gate oxide of every device whose gate and channel or drain are parked at opposite rails, as the table of Power-down levels gives them; besides the enable inverters, the series switch and the park switches, these are, read from the netlists against that table:

- in each preamplifier, the feedback-side input device XM2 (20 um by 1 um; gate on VFB at VSS, source and well T at VDD), the folding sinks XMS1A and XMS2A and cascodes XMC1 and XMC2 (gates at VSS; F1, F2 and D1 at VDD), the output cascode XMK2 (gate PCAS at VDD, output at VSS), and the lower clamp's XMLA, XMLB and mirror XMLM1 to XMLM3;
- in the rank stage, the pairs' XMA1 to XMA3 and the reference follower XMF1 (gates at VSS, drains at VDD), and the PMOS sources on PB, XMU1 to XMU3, XMFL and XMFP (gates at VDD, drains at VSS);
- the output follower XMF (20 um by 0.6 um; gate VR at VSS, drain at VDD);
- in the bias block, XMG and XMKN (gates NB at VSS, drains at VDD) and the PMOS sources XMFP and XMCP on PB.

Every device of the selector uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The strip is 558 um long, more than four times the 130 um that the plan estimated, because a row across 20 um holds only one or two of the preamplifier's long devices; the lane plan holds the long nets' wiring (see Layout).
Each clamp's current into the median output spreads 2.6 to 2.7 times over level and corner against the factor of 2 its references aim for, and signoff/pending lists it, with the static error of two equal inputs at an end of the range (0.93 mV at ff_hot in the settle bench), the bias tolerance of 0.46 uA to 0.53 uA against the 10 % asked, and the settling_mismatch row, which misses 4 us (see Hand-over under mismatch).
The junctions of the wells on P, of the input pairs' wells and of the follower's isolated p-well are estimates from the kit's junction models, since the kit's extraction leaves well capacitance out; the whole strip's own extraction (signoff/baomedi_whole.toml) carries none of them, and signoff's LVS does not compare the isolation ring.
The hand-over under mismatch is the settling_mismatch row at ff_hot_wcs and a record at tt and ss_hot.
The phase margin meets its row on the schematic by Middlebrook's general method; on the extracted blocks the state with the median on VIN1's preamplifier, which the loop bench does not set, is at the 50-degree limit at ff_hot and below it at the sf, 85 C, 3.6 V, bcs crossing (see Loop), and signoff/pending lists the states that the bench does not set.
The settling row keeps 6.7 % margin at ff_hot_wcs, short of the 10 % the design aims at.
Maximum and minimum selection through I_SUM, and a five-input version, are not part of this release.
