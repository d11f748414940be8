Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
The core (three preamplifiers and the rank stage) is drawn and extracted with its wiring capacitance, and the bias, enable and follower blocks are schematics with estimated wire loads.

Unless a section names another run, every figure comes from the signoff run of 2026-12-25 of both configurations on commit b73d6d9 (``signoff run signoff/baomedi_core.toml`` and ``signoff run signoff/baomedi.toml``, both SIGNOFF PASS), with the extracted core in the whole selector.
In that run every bench feeds IBIAS with exactly 0.5 uA while the selector runs, and the n-wells of the core that sit on no supply carry an estimated junction (see Layout).
Figures marked model come from the model bench with its records, run outside CI (see Model), and figures from other runs outside CI say so where they are given.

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
Its dominant pole is set by C1, a 0.19 pF cap_cmim from V_k to VSS.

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
     - extracted core
   * - median error, inputs 50 mV apart
     - 5 mV
     - 0.26 mV
     - 0.16 mV
     - 0.54 mV
     - 0.25 mV
     - 0.55 mV
     - extracted core, and the core alone in signoff/baomedi_core.toml
   * - median error, two inputs 20 mV apart
     - 10 mV
     - 0.23 mV
     - 0.14 mV
     - 0.51 mV
     - 0.21 mV
     - 0.51 mV
     - extracted core
   * - offset sigma, 30 mismatch samples
     - 4 mV
     - 2.58 mV
     -
     -
     -
     -
     - extracted core; model 3.02 mV
   * - loop phase margin
     - 50 deg
     - 53.5 deg
     - 54.1 deg
     - 52.6 deg
     - 55.2 deg
     - 54.8 deg
     - extracted core
   * - settling to 2 mV after a 1 V step, every landing
     - 4 us
     - 2.31 us
     - 2.04 us
     - 2.86 us
     - 3.07 us
     - 3.32 us
     - extracted core
   * - wake-up to 2 mV of the median
     - 10 us
     - 5.89 us
     - 6.06 us
     - 5.66 us
     - 6.02 us
     - 5.80 us
     - extracted core
   * - supply current, active
     - 8 uA
     - 7.44 uA
     -
     -
     -
     -
     - extracted core
   * - supply current, powered down at 85 C
     - 50 nA
     - 0.24 nA
     -
     -
     -
     -
     - extracted core
   * - output noise, 1 Hz to 1 MHz (stretch)
     - 300 uV
     - 197 uV
     - 161 uV
     - 244 uV
     - 261 uV
     - 252 uV
     - extracted core, from .noise; model 193 uV at tt
   * - model against transistors, static median error
     - 1 mV
     - 0.0004 mV
     - not run (signoff/pending)
     - 0.0004 mV
     -
     -
     - model and extracted core, model bench (see Model); null model 0.128 mV at tt

signoff prints the rows as met "on the schematic" because the bias, enable and follower blocks have no layout, and its note names them.
The two median-error rows read the output 5 us (error50) and 6 us (error20) after each step, so they include the slow end of settling.
The operating point of the same inputs gives 0.128 mV at worst at tt (model bench, see Model).
The settling row holds every landing of a non-median input that becomes the median, down to 1 mV from the old output (see Hand-over).
The slowest case is a landing of 5 mV or 6 mV: leaving the upper clamp near the bottom of the range at tt (6 mV, 2.31 us), ss_cold (5 mV, 2.04 us), ff_hot (6 mV, 2.86 us) and ff_hot_wcs (6 mV, 3.32 us), and leaving the lower clamp near the top at ss_hot (6 mV, 3.07 us).
The row holds with 17 % margin at its slowest corner.
The settle bench prints the final static error of each case beside it: 0.55 mV, 0.37 mV, 0.91 mV, 0.74 mV and 0.91 mV at worst at the five corners, each from a case with two inputs equal at an end of the range (0.70 V, and 1.70 V at ss_hot), within the 1 mV budget that keeps the 2 mV windows reachable.

The large steps and the wake-up, with the wells modelled, from the same settle and wake benches:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - settle case 1, the median input steps from 0.72 V to 1.68 V and back (rising, falling)
     - 1.70, 1.49 us
     - 1.66, 1.52 us
     - 1.80, 1.43 us
     - 2.08, 1.70 us
     - 2.00, 1.60 us
   * - settle case 2, all three inputs step together from 0.70 V to 0.74 V up to 1.66 V to 1.70 V and back (rising, falling)
     - 1.60, 1.51 us
     - 1.60, 1.43 us
     - 1.64, 1.91 us
     - 1.91, 2.26 us
     - 1.87, 2.36 us
   * - 5 mV hand-over at mid-range (0.5 V step, record beside the row)
     - 2.19 us
     - 1.96 us
     - 2.70 us
     - 2.51 us
     - 3.13 us
   * - wake-up, the slowest of four input sets
     - 5.89 us
     - 6.06 us
     - 5.66 us
     - 6.02 us
     - 5.80 us

Outside the five corners, the shortest benches run at the seven crossings of crossings.rst (outside CI on the extracted core of commit b73d6d9) meet every row: 3.00 us of settling and 0.85 mV of static error at worst, and 51.3 degrees of phase margin at ff, -20 C, 3.6 V with bcs passives, where the unity-gain frequency reaches 2.28 MHz.

Bias sensitivity
----------------

``make bias-sensitivity`` runs the settle and wake benches at tt and ss_hot with IBIAS at 0.45 uA and 0.55 uA, 10 % either side of its stated 0.5 uA (run outside CI on 2026-12-25 on commit b73d6d9, with the core extracted).
The 0.5 uA column comes from the signoff run.

.. list-table::
   :header-rows: 1

   * - Figure
     - corner
     - 0.45 uA
     - 0.5 uA
     - 0.55 uA
   * - settling, slowest case (limit 4 us)
     - tt
     - 2.49 us
     - 2.31 us
     - 2.17 us
   * - settling, slowest case (limit 4 us)
     - ss_hot
     - 3.34 us
     - 3.07 us
     - 2.85 us
   * - 5 mV hand-over at mid-range
     - tt
     - 2.36 us
     - 2.19 us
     - 2.06 us
   * - 5 mV hand-over at mid-range
     - ss_hot
     - 2.72 us
     - 2.51 us
     - 2.35 us
   * - wake-up (limit 10 us)
     - tt
     - 6.47 us
     - 5.89 us
     - 5.42 us
   * - wake-up (limit 10 us)
     - ss_hot
     - 6.61 us
     - 6.02 us
     - 5.54 us
   * - static error printed by settle (budget 1 mV)
     - tt
     - 0.57 mV
     - 0.55 mV
     - 0.53 mV
   * - static error printed by settle (budget 1 mV)
     - ss_hot
     - 0.75 mV
     - 0.74 mV
     - 0.74 mV

Over the 20 % span the slowest settling case moves 0.7 % (tt) to 0.8 % (ss_hot) for each 1 % of bias, and the wake-up 0.9 %; the split of these sensitivities between the hand-over's crawl and its slewing has not been measured.
A bias 10 % low keeps the settling at 3.34 us and the wake-up at 6.61 us at ss_hot.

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
- Hand-over: from the loop's settled state before a step, ``C_out dV_k/dt = I_p(V_IN,k - VOUT, V_k - VR)``, ``C_VR dVR/dt = I_SUM - sum_k I_B(V_k - VR)``, ``tau_F dVOUT/dt = F(VR) - VOUT``, and each input follows its step through the column's 40 ns; integrated in 5 ns steps over 30 us, the time is the last exit of VOUT from the 2 mV band around the new median, as the settle bench measures it.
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

The model's hand-over against the transistors' (``make handover``), in us, for a non-median input that steps by 1 V and becomes the median, landing 3, 5 or 10 mV from the old output:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case, model / transistors
     - tt
     - ff_hot
   * - near the top, rising (leaves the lower clamp)
     - 0.72/0.42, 2.24/1.40, 2.00/1.60
     - 0.36/0.40, 2.10/0.86, 2.24/1.69
   * - near the bottom, falling (leaves the upper clamp)
     - 0.78/0.73, 2.26/2.22, 1.96/1.92
     - 0.64/0.64, 2.73/2.70, 2.41/2.36
   * - middle, rising
     - 0.50/0.31, 2.05/1.20, 1.91/1.47
     - 0.30/0.31, 1.93/0.73, 2.16/1.58
   * - middle, falling
     - 0.77/0.78, 2.15/2.15, 1.88/1.86
     - 0.68/0.68, 2.61/2.62, 2.32/2.29

Leaving the upper clamp the model follows the transistors within 0.05 us at every landing from 2 mV to 50 mV, and its slowest landing of all four cases is within 0.07 us of the transistors': 2.33 us at tt (rising, 6 mV) and 2.80 us at ff_hot (falling, 6 mV), against 2.26 us and 2.75 us (both falling, 6 mV).
Leaving the lower clamp the model is slower from 4 mV to 30 mV (and at 3 mV at tt), by up to 1.35 us (a 4 mV landing at tt: 1.82 us against 0.47 us), and faster by 0.09 us to 0.19 us at 50 mV; its step from fast to slow lies 1 mV to 2 mV lower than the transistors'.
The model has no state inside the preamplifier or its clamps and no capacitive path from an input to the output; which of those sets the difference on the rise was not isolated.
At a 1 mV landing, and at 2 mV on a rise, the model's output does not leave the 2 mV band, while the transistors' leaves it for up to 0.44 us after the step.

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

The loop gain is measured by a voltage source in series between VOUT and VFB, with one median input, two inputs equal, three inputs equal and the median at 0.75 V and 1.65 V.
The loop bench builds the top level with the same wire loads as cells/baomedi.spice (CWVR, CWVOUT, the bias lines and the modelled well junctions), and takes its clamp probes' NB, PD and PD_B through copies.
The table gives the worst state at each corner, from the loop bench of the signoff run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - phase margin
     - 53.5 deg
     - 54.1 deg
     - 52.6 deg
     - 55.2 deg
     - 54.8 deg
   * - unity-gain frequency
     - 1.74 MHz
     - 1.91 MHz
     - 1.56 MHz
     - 1.31 MHz
     - 1.36 MHz
   * - DC loop gain
     - 75.4 dB
     - 76.0 dB
     - 75.2 dB
     - 77.1 dB
     - 75.2 dB
   * - VR pole
     - 7.18 MHz
     - 8.20 MHz
     - 6.17 MHz
     - 5.75 MHz
     - 5.97 MHz
   * - follower (VOUT) pole
     - 6.57 MHz
     - 7.16 MHz
     - 5.90 MHz
     - 5.01 MHz
     - 5.10 MHz
   * - PMOS mirror pole
     - 6.87 MHz
     - 8.02 MHz
     - 5.82 MHz
     - 5.69 MHz
     - 5.83 MHz
   * - clamp current into the median output, upper and lower
     - 0.31, 0.45 nA
     - 0.25, 0.35 nA
     - 0.34, 0.54 nA
     - 0.50, 0.30 nA
     - 0.34, 0.54 nA

The extracted wiring on VR (about 23 fF in the core and 5 fF estimated at the top level) and the rank tails of 0.5 uA put the VR pole at 3.9 to 4.4 times the unity-gain frequency, short of the 5.5 times of the phase budget, the follower pole at 3.7 to 3.8 times and the mirror pole at 3.7 to 4.3 times.
C1 of 0.19 pF raises the unity-gain frequency to 1.31 MHz or more at 85 C for the hand-over, and the phase margin is lowest at ff_hot, 52.6 degrees.
The clamp currents are those of the median preamplifier's clamp copies in the states with the median at 1.2 V, 0.75 V and 1.65 V, the largest of the three.
The DC loop gain is lower than the 80 dB of the plan because the clamps' references follow VR with a gain a little off one, so part of the clamps' leakage conductance loads V_k.

The lower clamp is a feedback loop of its own, in which the NMOS pair compares V_k with VRL and its 3:1 mirror drives V_k.
The loop bench takes its loop gain from preamplifier 1 in the state with VIN1 = 0.9 V, 0.3 V below the output, where the input pair is fully switched and V_k follows VRL through the clamp alone.
With unity feedback the loop gain is h/(1 - h), where h = V_k/VRL in the AC run that drives current into VR.
The bench also steps VIN1 by 0.3 V from the state with two equal inputs at 1.2 V into each clamp, and prints how far V_k passes its final level, relative to its move against VR.
The figures below come from the same run, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_wcs
   * - lower clamp phase margin
     - 73.4 deg
     - 74.0 deg
     - 72.7 deg
     - 75.6 deg
     - 75.6 deg
   * - lower clamp unity-gain frequency
     - 1.50 MHz
     - 1.67 MHz
     - 1.34 MHz
     - 1.15 MHz
     - 1.17 MHz
   * - lower clamp overshoot
     - 26.5 %
     - 27.7 %
     - 25.6 %
     - 17.7 %
     - 18.7 %
   * - upper clamp overshoot
     - 1.4 %
     - 0.3 %
     - 2.7 %
     - 2.1 %
     - 1.9 %

The overshoot of the lower clamp comes from its turn-on.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall by a threshold on the pair's 0.125 uA tail while V_k keeps slewing.
With the 8:1 pair the reference half takes the tail only once V_k has passed VRL by n U_T ln 8 more, so the overshoot is about twice that of the earlier 1:1 pair (13 % to 15 %), while the phase margin stays above 72 degrees.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.
At the seven corner crossings of crossings.rst, run outside CI on the extracted core of commit b73d6d9, the lower clamp keeps 71.1 degrees or more and overshoots by 40.3 % at most, at ff, -20 C and 3.6 V with bcs passives.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V, with the core extracted (run outside CI on 2026-12-25 on commit b73d6d9).
The error stays below 0.52 mV, and its largest value is at the corners of the curve where two inputs are equal, because there the two preamplifier outputs share the rank current and each sits about n U_T ln 3 from VR, nearer one of its clamps.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
Its clamp's current carries it toward VR until that current falls to gm1 times the landing, and from there it crawls on gm1 times the landing alone.
The crawl is C1 s ln(landing / e_leak) / (gm1 x landing), where s is the clamp's slope (n U_T for the lower clamp, U_T for the source-driven upper clamp) and e_leak its leakage at the median referred to the input, so the worst landing lies near 4 mV to 6 mV.
Below 3 mV the output starts within 1 mV of the 2 mV band and needs to move less than the crawl delays it.
The plot gives the time from the input step to the last exit of VOUT from 2 mV of the new median, as the settling row measures it, for landings from 1 mV to 50 mV near the top of the range (rising step from the lower clamp), near the bottom (falling step from the upper clamp) and at mid-range in both directions (0.5 V steps).
It is made by ``make handover`` (benches/handover.sp at the five corners, run outside CI on 2026-12-25 on commit b73d6d9, with the core extracted).
The slowest cases are 2.26 us at tt, 2.01 us at ss_cold (5 mV), 2.75 us at ff_hot, 2.92 us at ss_hot (top, rising) and 3.19 us at ff_hot_wcs, each a 6 mV landing near the bottom of the range leaving the upper clamp unless marked.
Landings of 3 mV or less take 0.5 us or less at every corner.
``make handover-fine`` sweeps 2.2 mV to 10 mV in 0.5 mV steps at ss_hot (same run): the slowest landing is 6.7 mV near the top (2.94 us), 2.2 mV to 3.2 mV take 0.53 us or less, and the time rises from 3.7 mV to its peak near 6 mV to 7 mV, so the slowest landing does not move toward the 2 mV band with the clamps at their present currents.
The settle bench holds the landings of 1, 2.2, 2.5, 3, 4, 5, 6 and 10 mV near both ends in the row itself, and prints the 5 mV landing at mid-range beside it (2.19 us, 1.96 us, 2.70 us, 2.51 us and 3.13 us at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs in the signoff run).
The output passes up to 13.5 mV from the new median on the way (settle bench, peak error of the 10 mV landings, at ff_hot), because the 1 V step of the input couples into the loop before the hand-over.

Hand-over under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

``make handover-mismatch`` runs the settle bench's hand-over landings of 3, 4, 5 and 6 mV from both clamps (cases 14 to 17 and 22 to 25) at tt over 16 fixed-seed mismatch samples of the kit's statistical models, from benches/handover_mismatch.toml, a configuration kept outside signoff/ that CI does not run.
Each landing is timed from its input step to the last exit of VOUT from 2 mV of that sample's own final value, since a sample's offset moves the final value by a few millivolts.
The same configuration was also run at ss_hot with ``--corner ss_hot``.
The records below come from the runs of 2026-12-25 on commit b73d6d9, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 16 samples
     - ss_hot, 16 samples
   * - worst hand-over of each sample, least to greatest
     - 1.58 us to 3.02 us
     - 1.51 us to 3.92 us
   * - mean and standard deviation of those worst times
     - 2.12 us, 0.41 us
     - 2.85 us, 0.51 us
   * - samples whose worst landing takes more than 4 us
     - 0 of 16
     - 0 of 16 (sample 12 takes 3.92 us)
   * - the same landings at nominal matching (settle bench, to 2 mV of the median)
     - 2.31 us
     - 3.07 us

This is a record and not a row: the specification's settling row is judged at nominal matching.
At both corners the slowest sample (sample 12) is slow on a 3 mV landing leaving the upper clamp (3.02 us at tt, 3.92 us at ss_hot), because its upper clamp sits farther from the median than at nominal matching; at ss_hot that sample keeps 2 % of margin to 4 us.
The reference follower XMF1 (0.45 um by 1 um) and the lower clamp's reference finger XMLB (1 um by 1 um) are small, so the clamp positions carry a threshold sigma of about 10 mV and 7 mV by the kit's mismatch coefficients, and signoff/pending keeps that sensitivity open.

Noise spectrum
--------------

.. image:: noise.png

The output noise density with the inputs at 0.9 V, 1.2 V and 1.5 V, from the noise bench at the five corners, made by ``make noise`` (run outside CI on 2026-12-25 on commit b73d6d9 with the core extracted).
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
     - 197 uV
     - 161 uV
     - 244 uV
     - 261 uV
     - 252 uV
   * - 1 Hz to 100 MHz
     - 605 uV
     - 526 uV
     - 702 uV
     - 660 uV
     - 660 uV

The figures come from the noise bench of the signoff run.
The row's band is noisiest at the hot corners, 261 uV at ss_hot against the 300 uV stretch limit.
Most of the full-band noise lies in the peaking between 1 MHz and a few MHz.
ngspice's .noise is a small-signal estimate at the operating point. The integrals of the plotted spectra agree with the bench's figures within 0.5 % (``make noise`` prints them).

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

.. image:: core_layout.png

The core is drawn by layout/baomedi_core.py (``make layout``) from the kit's SG13_dev PCells, one finger a PCell, in rows of transistors with metal3 tracks between them.
It measures 112.1 um by 159.1 um, 17,835 um2 as signoff reports it, and its DRC and LVS are clean in signoff/baomedi_core.toml.
Gates strap down and diffusions strap up on metal2 to the tracks, and metal4 trunks join a net's tracks.
The three preamplifiers are one cell, placed side by side in one orientation, so their shared nets (the bias lines, supplies, VFB, VRL, GU and P) run on full-width tracks that join by abutment, and one metal4 spine on the left of the core takes them to the rank stage.
The rank stage sits under the preamplifiers, and each preamplifier output reaches its rank pair by one metal4 riser.
C1 sits over each preamplifier's transistors on Metal5 and TopMetal1.

.. list-table::
   :header-rows: 1

   * - Devices
     - Placement
   * - input pair XM1, XM2
     - four fingers of 10 um in ABBA order with a dummy at each end, in an n-well of their own on T
   * - PMOS mirror XML1, XML2
     - four fingers of 5 um in ABBA order with a dummy at each end
   * - folding sinks XMS1, XMS2
     - cross-quad over two rows, the upper segments of both sinks in one row and the lower segments in the other, with a dummy at each row end
   * - rank pairs XMA, XMB
     - each pair's halves interdigitated (ABBA) in one row with a dummy at each end
   * - rank tails XMT1 to XMT3
     - one common-centroid row (1 2 3, tie, 3 2 1) with a dummy at each end
   * - I_SUM units XMU1 to XMU3
     - one common-centroid row (1 2 3, tie, 3 2 1) with a dummy at each end
   * - clamp devices
     - in the bottom rows of each preamplifier, next to the rank stage that makes VRL and GU; the upper clamp XMCU in an n-well of its own on P; the lower clamp pair as nine fingers of 1 um in one row, eight on V_k and one on VRL
   * - upper clamp replica XMRU
     - six fingers of 6 um in an n-well of its own on P, in the bottom row of the rank stage
   * - reference follower and diodes XMF1, XMF2, XMF3
     - in the second row of the rank stage beside their sinks, XMF2 as four fingers of 9 um, XMF3 as two of 0.6 um

The rank pairs sit in the top row of the rank stage with the tails and the I_SUM units under them, so VR and the tail nodes stay short.
``signoff extract signoff/baomedi_core.toml baomedi_core`` (run on 2026-12-25 on commit b73d6d9) puts about 23 fF of wiring on VR, 37 fF to 40 fF on each V_k, 45 fF on GU, 54 fF on VRL, 67 fF on P and 19 fF on each tail, and VR's tracks keep an empty track on each side.
Substrate and n-well ties lie within the kit's latch-up distances, as the kit's deck checks (LU.a, LU.b).

The n-wells on signal nets end 0.62 um past the first and last active of their row, so each is the smallest the rows allow: the wells on P (the three upper clamps and the replica) total 168 um2 with 100 um of edge, and each input pair's well on its tail 197 um2 with 58 um of edge (``make layout`` prints them).
Those nets are ports of the core (P, TP1 to TP3), because no extraction of the kit gives a well's junction: the extract section of the kit's Magic technology leaves well capacitance to be done, and the MOS models carry no well diode.
The top level therefore models each well by the kit's deep n-well diode ddnwpsub at its drawn area and perimeter, an estimate of the n-well to substrate junction, and ``make wells`` (run in CI) fails when the two differ by more than 1 %.
An AC run of the two junctions alone at tt (outside CI, not kept) gives 37 fF to 47 fF on P and 25 fF to 33 fF on each tail over 1 V to 3 V of reverse bias.
The project's own measurement (scripts/layout_rules.py, the rules bench of signoff/baomedi_core.toml in the signoff run) puts the farthest point of any N+ area outside an n-well 15.99 um from a substrate tie, against 20 um, and finds no spacing below the wide-metal rules on Metal1 to Metal5 or TopMetal2.
The only wide metal of the core is Metal1 pads under 1 um long and the Metal5 plates of C1, and none of them has a neighbour within the rule's reach.

Planted faults
--------------

Each planted fault is a patch under tests/faults/, which signoff applies to a copy of the project before it rebuilds the layout and reruns the row that must catch it.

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

Integration notes
-----------------

- IBIAS takes 0.5 uA from a generator referred to VDD, and every figure here is simulated with exactly 0.5 uA into the pin. Each 1 % of bias error moves the settling time by about 0.8 % and the wake-up by about 0.9 % (see Bias sensitivity). The generator must stop when EN is low. The series switch opens the pin in power-down, and a generator left running drives the pin to its own compliance; the benches model that with a 100 MOhm return to VDD that is connected only in power-down.
- EN is a full-swing input. It drives the enable inverters, so every switch sees the rail on its gate.
- The sample capacitor and the follower are inside the IP. The benches load VOUT with the 0.5 pF and 10 fF of estimated wiring only, so any capacitance that the ADC adds at VOUT lowers the follower pole and must be checked against the phase margin.
- The benches drive each input through 20 kOhm and 2 pF, a column line. Other sources have not been simulated.
- The settling row holds every landing, down to 1 mV from the old output, at the five corners, 3.32 us at worst (ff_hot_wcs). Under mismatch a hand-over can take longer (see Hand-over under mismatch), so a column ADC that samples 4 us after a step keeps that record's margin in mind.
- The selector has no clocked logic, so it needs no clock, reset or digital timing.

Reliability exception
---------------------

The enable inverters and the park switches see VDD across their gate oxide, up to 3.6 V, while the kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
Every such device uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The bias, enable and follower blocks are not drawn, so their figures carry estimated wire loads.
Each clamp's current into the median output spreads 2.6 to 2.7 times over level and corner against the factor of 2 its references aim for, and signoff/pending lists it, with the static error of two equal inputs at 0.70 V at ff_hot, which a DC operating point puts at 1.02 mV, and the clamps' sensitivity to mismatch (see Hand-over under mismatch).
The n-well junctions of the wells on P and on the input pairs' tails are an estimate from the kit's deep n-well diode, since the kit's extraction leaves well capacitance out.
The hand-over under mismatch is a record and not a row.
Maximum and minimum selection through I_SUM, and a five-input version, are not part of this release.
