Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
The core (three preamplifiers and the rank stage) is drawn and extracted with its wiring capacitance, and the bias, enable and follower blocks are schematics with estimated wire loads.

Unless a section names another run, every figure comes from the signoff run of 2026-12-25 of both configurations on commit b56f1c5 (``signoff run signoff/baomedi_core.toml``, SIGNOFF PASS, and ``signoff run signoff/baomedi.toml``, SIGNOFF OPEN with the settling row pending), with the extracted core in the whole selector.
In that run every bench feeds IBIAS with exactly 0.5 uA while the selector runs, and the n-wells of the core that sit on no supply carry an estimated junction (see Layout).
Figures marked model come from the model bench of that run, and figures from runs outside CI say so where they are given.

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
Its dominant pole is set by C1, a 0.27 pF cap_cmim from V_k to VSS.

Rank pair k compares V_k with the rank node VR.
A pair whose input is below VR sends its whole tail current I_SS = 0.375 uA into its diode half on VR, and a pair whose input is above sends none.
Three matched PMOS units of I_SS/2 feed I_SUM = 1.5 I_SS into VR, so the current balances only when the median pair splits its tail current evenly, which puts VR at the median preamplifier output.
The follower, an NMOS in an isolated p-well tied to VOUT, sets VOUT = VR - VGS, and the median preamplifier closes the loop.

Every preamplifier output is clamped near VR, so a preamplifier whose input is not the median rests just past the rank threshold.
The upper clamp XMCU is a PMOS with its source on V_k, its drain on VSS and its gate on GU.
GU comes from the replica XMRU, a PMOS diode 160 times the clamp that carries 62 nA from P, and P follows VR through a diode of the same current density as the follower on VR, on the same source, so it stays 9 mV to 36 mV above VR over the range (benches/clamps.sp, run outside CI on the schematic of commit 086733e at tt, ss_cold and ff_hot, before the stated bias).
The clamp and its replica sit in an n-well of their own on P, so the clamp is driven by its source with a slope of U_T and its threshold carries no body bias at any level.
It leaks a set fraction of the replica's current with its output at VR.
The lower clamp is an NMOS pair with a 0.125 uA tail comparing V_k with VRL, 0.24 V to 0.29 V below VR, whose reference side drives a 3:1 PMOS mirror into V_k.
Both references come from one follower on VR with diodes on its source, shared by the three preamplifiers.
The clamp current returns to the rails and never to VR.
Each clamp is placed so that its leakage into the median output takes a share of the 1 mV static error budget, and no more, because the hand-over of a preamplifier that becomes the median crawls from where its clamp's current falls below gm1 times the landing (see Hand-over).
The saturated outputs rest 0.24 V to 0.27 V below and 0.18 V to 0.23 V above VR.
With one median input the clamps leak 0.02 nA to 0.59 nA (lower) and 0.09 nA to 0.44 nA (upper) into it, in opposite directions, at most 0.43 nA net, which is 0.15 mV referred to the input (benches/clamps.sp, operating points at medians of 0.75 V, 1.2 V and 1.65 V, run outside CI on the schematic of commit 086733e at tt, ss_cold and ff_hot, before the stated bias); at the five corners the loop bench's figures below give the clamp currents at the median on the current circuit.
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
     - 0.25 mV
     - 0.16 mV
     - 0.58 mV
     - 0.32 mV
     - 0.59 mV
     - extracted core, and the core alone in signoff/baomedi_core.toml
   * - median error, two inputs 20 mV apart
     - 10 mV
     - 0.22 mV
     - 0.16 mV
     - 0.54 mV
     - 0.34 mV
     - 0.55 mV
     - extracted core
   * - offset sigma, 30 mismatch samples
     - 4 mV
     - 2.09 mV
     -
     -
     -
     -
     - extracted core; model 2.94 mV
   * - loop phase margin
     - 50 deg
     - 54.9 deg
     - 55.8 deg
     - 53.4 deg
     - 57.5 deg
     - 56.7 deg
     - extracted core
   * - settling to 2 mV after a 1 V step, every landing
     - 4 us
     - 3.52 us
     - 3.78 us
     - 4.05 us (missed)
     - 5.28 us (missed)
     - 4.78 us (missed)
     - extracted core; pending
   * - wake-up to 2 mV of the median
     - 10 us
     - 6.98 us
     - 7.11 us
     - 6.83 us
     - 7.08 us
     - 7.03 us
     - extracted core
   * - supply current, active
     - 8 uA
     - 7.03 uA
     -
     -
     -
     -
     - extracted core
   * - supply current, powered down at 85 C
     - 50 nA
     - 0.23 nA
     -
     -
     -
     -
     - extracted core
   * - output noise, 1 Hz to 1 MHz (stretch)
     - 300 uV
     - 211 uV
     - 171 uV
     - 265 uV
     - 286 uV
     - 278 uV
     - extracted core, from .noise; model 209 uV at tt
   * - model against transistors, static median error
     - 1 mV
     - 0.00002 mV
     -
     -
     -
     -
     - model and extracted core

signoff prints the rows it meets as met "on the schematic" because the bias, enable and follower blocks have no layout, and its note names them.
The settling row misses 4 us at three corners and stands in signoff/pending, so the selector's verdict is SIGNOFF OPEN and it is not signed off.
The two median-error rows read the output 5 us (error50) and 6 us (error20) after each step, so they include the slow end of settling.
The operating point of the same inputs gives 0.143 mV at worst at tt (model bench of the same run).
The settling row holds every landing of a non-median input that becomes the median, down to 1 mV from the old output (see Hand-over).
The slowest case is a 5 mV landing leaving the lower clamp near the top of the range at tt (3.52 us), a 4 mV one at ss_cold (3.78 us), a 5 mV landing leaving the upper clamp near the bottom at ff_hot (4.05 us) and ff_hot_wcs (4.78 us), and a 6 mV landing leaving the lower clamp at ss_hot (5.28 us).
The settle bench prints the final static error of each case beside it: 0.74 mV, 0.69 mV, 0.80 mV, 1.31 mV and 0.79 mV at worst at the five corners, each from a case with two inputs equal at 1.70 V.
The 1.31 mV at ss_hot misses the 1 mV static budget that keeps the 2 mV windows reachable, and signoff/pending lists it.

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
     - 2.83, 1.72 us
     - 2.81, 1.94 us
     - 2.93, 1.63 us
     - 3.32, 2.35 us
     - 3.20, 1.92 us
   * - settle case 2, all three inputs step together from 0.70 V to 0.74 V up to 1.66 V to 1.70 V and back (rising, falling)
     - 2.26, 1.52 us
     - 2.35, 1.80 us
     - 2.15, 1.84 us
     - 2.57, 2.21 us
     - 2.29, 1.62 us
   * - 5 mV hand-over at mid-range (0.5 V step, record beside the row)
     - 3.03 us
     - 3.25 us
     - 3.19 us
     - 4.43 us
     - 3.76 us
   * - wake-up, the slowest of four input sets
     - 6.98 us
     - 7.11 us
     - 6.83 us
     - 7.08 us
     - 7.03 us

Outside the five corners, the corner crossings of crossings.rst (run outside CI on the extracted core of commit 086733e, before the stated bias and the well junctions) leave up to 1.40 mV of static error with two equal inputs at 1.70 V at ff, 85 C, 3.0 V with bcs passives, listed in signoff/pending.

Bias sensitivity
----------------

``make bias-sensitivity`` runs the settle and wake benches at tt and ss_hot with IBIAS at 0.45 uA and 0.55 uA, 10 % either side of its stated 0.5 uA (run outside CI on 2026-12-25 on commit b56f1c5, with the core extracted).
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
     - 3.68 us
     - 3.52 us
     - 3.38 us
   * - settling, slowest case (limit 4 us)
     - ss_hot
     - 5.55 us
     - 5.28 us
     - 5.04 us
   * - 5 mV hand-over at mid-range
     - tt
     - 3.13 us
     - 3.03 us
     - 2.95 us
   * - 5 mV hand-over at mid-range
     - ss_hot
     - 4.53 us
     - 4.43 us
     - 4.32 us
   * - wake-up (limit 10 us)
     - tt
     - 7.66 us
     - 6.98 us
     - 6.43 us
   * - wake-up (limit 10 us)
     - ss_hot
     - 7.89 us
     - 7.08 us
     - 6.53 us
   * - static error printed by settle (budget 1 mV)
     - tt
     - 0.71 mV
     - 0.74 mV
     - 0.76 mV
   * - static error printed by settle (budget 1 mV)
     - ss_hot
     - 1.27 mV
     - 1.31 mV
     - 1.35 mV

Over the 20 % span the slowest settling case moves 0.4 % (tt) to 0.5 % (ss_hot) for each 1 % of bias, and the wake-up 0.9 % to 0.95 %; the split of these sensitivities between the hand-over's crawl and its slewing has not been measured.
A bias 10 % low takes the wake-up to 7.89 us at ss_hot, inside 10 us, while the settling row misses at ss_hot at every bias of the span.

Model
-----

model/baomedi_model.py holds the selector's static error, offset and noise as equations, and model/model_bench.py is the signoff bench that simulates the blocks, writes their parameters to model_parameters.json in its run folder, evaluates the model and compares it with the whole selector.
It runs at tt in CI (``make model`` runs it alone).

For each input set of the error50 and error20 benches the bench closes the loop through a voltage source in series from VOUT to VFB and steps that source, so that VOUT runs from below the median input up past the level at which the median preamplifier is balanced.
VFB stays at the median input, so the other preamplifiers keep their states, and each step gives the preamplifier's output V_k against its input VIN - VFB and the rank node VR against V_k.
The follower is simulated alone with VR driven.
The loop is then solved by its linear equations at the operating point:

- V_k,need = VIN + V_sh + V_os,r, the preamplifier output that puts VOUT at VIN, with V_sh the follower's shift and V_os,r = V_k - VR the rank stage's systematic offset.
- V_os,p = V_os,bal + (V_k,need - V_bal) / A_s, the preamplifier's input offset at that output. V_bal is the output at which the preamplifier is balanced (its output equals the mirror's diode side D1), V_os,bal its input there, and A_s the gain over the span.
- e = -V_os,p T / (1 + T), with the loop gain T = A_p g_r g_f from the tangent gains of the preamplifier, rank stage and follower.

The median preamplifier's own clamps stay connected in these sweeps, with their references made from VR as in the whole selector, so their leakage at the median input is part of V_os,bal and A_s.
The table gives the parameters of two error50 sets at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - median 0.75 V
     - median 1.65 V
   * - preamplifier gain A_p, tangent
     - 5,130
     - 3,700
   * - preamplifier gain A_s, balance to operating point
     - 3,790
     - 2,620
   * - balance level V_bal
     - 2.648 V
     - 2.648 V
   * - input offset at balance V_os,bal
     - 0.295 mV
     - 0.295 mV
   * - rank gain g_r, offset V_os,r
     - 0.988, -21.2 mV
     - 0.989, -11.0 mV
   * - follower gain g_f, shift V_sh
     - 0.986, 0.550 V
     - 0.987, 0.562 V
   * - static error, model and transistors
     - +0.0664 mV, +0.0664 mV
     - -0.1246 mV, -0.1246 mV

The error is the finite gain's part, (V_bal - V_k,need) / A_s (0.361 mV at a median of 0.75 V, 0.171 mV at 1.65 V), less the offset at balance (0.29 mV to 0.30 mV).
The offset at balance is mostly the clamps' net leakage at that level referred to the input.
The error falls as the median rises because the output needed comes closer to the balance level.
The preamplifier's gain near the operating point (3,700 to 5,400 over the thirteen sets) is lower than the clamps alone would leave, because their references follow VR with a gain a little off one, so part of their leakage conductance of a few tens of nS loads V_k.
Over the thirteen input sets the worst static error is 0.143 mV at tt for both the model and the transistors (whole selector at its operating point), and the largest difference between them is 20 nV.
The model has not been run at any corner but tt on this circuit.

The offset sigma is the root sum of squares of one mismatch run for each device group, 30 fixed seeds each, with the kit's mismatch switched off (mm_ok=0) on every other device.

.. list-table::
   :header-rows: 1

   * - Group
     - sigma at tt (model)
   * - input pairs
     - 1.52 mV
   * - PMOS mirrors
     - 2.01 mV
   * - folding sinks
     - 1.50 mV
   * - rank pairs
     - 0.028 mV
   * - every other device
     - 0.105 mV
   * - root sum of squares
     - 2.94 mV

The offset row's own 30 samples give 2.09 mV, within the spread that 30 samples allow.
Rank-stage mismatch is divided by the preamplifier's gain, so the offset is the median preamplifier's own.

The model's noise is ``v_n,out^2 = |H|^2 v_n,in^2 + |S|^2 v_n,f^2``, integrated from 1 Hz to 1 MHz.
v_n,in is the core's noise referred to the median input (through its 20 kOhm column), taken with the core opened at VFB at its operating point, and v_n,f the follower's own noise at VOUT.
H = F G / (1 + F G_fb) and S = 1 / (1 + F G_fb) come from the AC gains to VR from the median input (G) and from VFB (G_fb), and the follower's gain F.
The model gives 209 uV at tt against 211 uV from the noise bench.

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
     - 54.9 deg
     - 55.8 deg
     - 53.4 deg
     - 57.5 deg
     - 56.7 deg
   * - unity-gain frequency
     - 1.39 MHz
     - 1.51 MHz
     - 1.25 MHz
     - 1.04 MHz
     - 1.08 MHz
   * - DC loop gain
     - 71.2 dB
     - 70.9 dB
     - 68.0 dB
     - 67.4 dB
     - 68.0 dB
   * - VR pole
     - 4.66 MHz
     - 5.39 MHz
     - 3.95 MHz
     - 3.81 MHz
     - 3.89 MHz
   * - follower (VOUT) pole
     - 6.57 MHz
     - 7.16 MHz
     - 5.91 MHz
     - 5.02 MHz
     - 5.11 MHz
   * - PMOS mirror pole
     - 6.57 MHz
     - 7.69 MHz
     - 5.51 MHz
     - 5.36 MHz
     - 5.52 MHz
   * - clamp current into the median output, upper and lower
     - 0.57, 0.20 nA
     - 0.57, 0.07 nA
     - 0.55, 0.48 nA
     - 0.82, 0.28 nA
     - 0.55, 0.48 nA

The extracted wiring on VR (about 26 fF in the core and 5 fF estimated at the top level) puts the VR pole at 3.2 to 3.7 times the unity-gain frequency, short of the 5.5 times of the phase budget, and the mirror pole sits at 4.4 to 5.2 times.
The phase margin is lowest at ff_hot, 53.4 degrees, and highest at the two slow-passive hot corners, where the wcs sample capacitor and C1 lower the unity-gain frequency more than the poles.
The clamp currents are those of the median preamplifier's clamp copies in the states with the median at 1.2 V, 0.75 V and 1.65 V, the largest of the three.
The DC loop gain is lower than the 80 dB of the plan because the clamps' references follow VR with a gain a little off one, so part of the clamps' leakage conductance loads V_k.
The loop bench of the run before the stated bias, the wells and the top level's loads (commit 086733e) gave 55.4, 56.3 and 53.9 degrees at tt, ss_cold and ff_hot.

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
     - 75.1 deg
     - 75.5 deg
     - 74.9 deg
     - 77.2 deg
     - 77.2 deg
   * - lower clamp unity-gain frequency
     - 1.11 MHz
     - 1.22 MHz
     - 1.00 MHz
     - 0.85 MHz
     - 0.86 MHz
   * - lower clamp overshoot
     - 14.1 %
     - 12.5 %
     - 15.3 %
     - 10.7 %
     - 10.5 %
   * - upper clamp overshoot
     - 1.5 %
     - 1.2 %
     - 2.4 %
     - 2.0 %
     - 1.9 %

The overshoot of the lower clamp comes from its turn-on.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall by a threshold on the pair's 0.125 uA tail while V_k keeps slewing.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.
At the nine corner crossings of crossings.rst, run outside CI on the extracted core of commit 086733e, the lower clamp keeps 72.6 deg or more and overshoots by 16.0 % at most, at ss, -20 C and 3.0 V with bcs passives.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V, with the core extracted (run outside CI on 2026-12-25 on commit b56f1c5).
The error stays below 0.61 mV, and its largest value is at the corners of the curve where two inputs are equal, because there the two preamplifier outputs share the rank current and each sits about n U_T ln 3 from VR, nearer one of its clamps.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
Its clamp's current carries it toward VR until that current falls to gm1 times the landing, and from there it crawls on gm1 times the landing alone.
The crawl is C1 s ln(landing / e_leak) / (gm1 x landing), where s is the clamp's slope (n U_T for the lower clamp, U_T for the source-driven upper clamp) and e_leak its leakage at the median referred to the input, so the worst landing lies near 4 mV to 6 mV.
Below 3 mV the output starts within 1 mV of the 2 mV band and needs to move less than the crawl delays it.
The plot gives the time from the input step to the last exit of VOUT from 2 mV of the new median, as the settling row measures it, for landings from 1 mV to 50 mV near the top of the range (rising step from the lower clamp), near the bottom (falling step from the upper clamp) and at mid-range in both directions (0.5 V steps).
It is made by ``make handover`` (benches/handover.sp at the five corners, run outside CI on 2026-12-25 on commit b56f1c5, with the core extracted).
The slowest cases are 3.43 us at tt (top, rising, 5 mV), 3.74 us at ss_cold (top, rising, 4 mV), 3.97 us at ff_hot (bottom, falling, 5 mV), 4.98 us at ss_hot (top, rising, 5 mV) and 4.68 us at ff_hot_wcs (bottom, falling, 5 mV).
ss_hot and ff_hot_wcs miss 4 us here, and ff_hot comes within 0.03 us of it; the settle bench's own 5 mV landing from the upper clamp at ff_hot takes 4.05 us, since its inputs sit at other levels.
The settle bench holds the landings of 1, 2.5, 3, 4, 5, 6 and 10 mV near both ends in the row itself, and prints the 5 mV landing at mid-range beside it (3.03 us, 3.25 us, 3.19 us, 4.43 us and 3.76 us at tt, ss_cold, ff_hot, ss_hot and ff_hot_wcs in the signoff run).
The output passes up to 13.1 mV from the new median on the way (settle bench, peak error of the 10 mV landings, at ss_hot), because the 1 V step of the input couples into the loop before the hand-over.

Hand-over under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

``make handover-mismatch`` runs the settle bench's hand-over landings of 3, 4, 5 and 6 mV from both clamps (cases 13 to 16 and 20 to 23) at tt over 16 fixed-seed mismatch samples of the kit's statistical models, from benches/handover_mismatch.toml, a configuration kept outside signoff/ that CI does not run.
Each landing is timed from its input step to the last exit of VOUT from 2 mV of that sample's own final value, since a sample's offset moves the final value by a few millivolts.
The record below comes from the run of 2026-12-25 on commit b56f1c5, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 16 samples
   * - worst hand-over of each sample, least to greatest
     - 2.42 us to 4.06 us
   * - mean and standard deviation of those worst times
     - 3.14 us, 0.43 us
   * - samples whose worst landing takes more than 4 us
     - 1 of 16 (sample 5, a 6 mV landing leaving the upper clamp, 4.06 us)
   * - the same landings at nominal matching (settle bench, to 2 mV of the median)
     - 3.52 us

This is a record and not a row: the specification's settling row is judged at nominal matching.
At tt a sample 2.1 standard deviations above the mean reaches 4 us, so the mismatch of the clamp devices (the upper clamp XMCU is 0.3 um by 1 um) takes a share of the settling margin that the clamps' sizing must win back.

Noise spectrum
--------------

.. image:: noise.png

The output noise density with the inputs at 0.9 V, 1.2 V and 1.5 V, from the noise bench at the five corners, made by ``make noise`` (run outside CI on 2026-12-25 on commit b56f1c5 with the core extracted).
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
     - 211 uV
     - 171 uV
     - 265 uV
     - 286 uV
     - 278 uV
   * - 1 Hz to 100 MHz
     - 597 uV
     - 517 uV
     - 693 uV
     - 652 uV
     - 658 uV

The figures come from the noise bench of the signoff run.
The row's band is noisiest at the two hot corners with wcs passives, 286 uV at ss_hot against the 300 uV stretch limit, where the temperature is high and the loop's unity-gain frequency (1.04 MHz and 1.08 MHz) brings the peaking down to the band's edge.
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
   * - clamp references (0.44 uA) and lower-clamp tails (3 x 0.125 uA)
     - 0.82 uA
   * - three rank tails of 0.375 uA
     - 1.125 uA
   * - follower sink
     - 1.0 uA
   * - the two clamped preamplifiers, 0.25 uA each
     - 0.5 uA

The branches add up to 7.07 uA.
The supply bench of the signoff run measures 7.03 uA at tt, counted as I(VDD) plus I(IBIAS) with IBIAS at exactly 0.5 uA, and its split between branches has not been measured.
In power-down the supply_off bench of the same run measures 0.23 nA at tt and 85 C.
Every node's level in power-down is listed in power_down.rst.

Layout
------

.. image:: core_layout.png

The core is drawn by layout/baomedi_core.py (``make layout``) from the kit's SG13_dev PCells, one finger a PCell, in rows of transistors with metal3 tracks between them.
It measures 112.1 um by 157.6 um, 17,661 um2 as signoff reports it, and its DRC and LVS are clean in signoff/baomedi_core.toml.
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
     - in the bottom rows of each preamplifier, next to the rank stage that makes VRL and GU; the upper clamp XMCU in an n-well of its own on P
   * - upper clamp replica XMRU
     - eight fingers of 6 um in an n-well of its own on P, in the bottom row of the rank stage

The rank pairs sit in the top row of the rank stage with the tails and the I_SUM units under them, so VR and the tail nodes stay short.
``signoff extract signoff/baomedi_core.toml baomedi_core`` (run on 2026-12-25 on commit b56f1c5) puts about 26 fF of wiring on VR, 36 fF to 39 fF on each V_k, 46 fF on GU, 47 fF on VRL, 65 fF on P and 19 fF on each tail, and VR's tracks keep an empty track on each side.
Substrate and n-well ties lie within the kit's latch-up distances, as the kit's deck checks (LU.a, LU.b).

The n-wells on signal nets end 0.62 um past the first and last active of their row, so each is the smallest the rows allow: the wells on P (the three upper clamps and the replica) total 201 um2 with 109 um of edge, and each input pair's well on its tail 197 um2 with 58 um of edge (``make layout`` prints them).
Those nets are ports of the core (P, TP1 to TP3), because no extraction of the kit gives a well's junction: the extract section of the kit's Magic technology leaves well capacitance to be done, and the MOS models carry no well diode.
The top level therefore models each well by the kit's deep n-well diode ddnwpsub at its drawn area and perimeter, an estimate of the n-well to substrate junction, and ``make wells`` (run in CI) fails when the two differ by more than 1 %.
An AC run of the two junctions alone at tt (outside CI, not kept) gives 40 fF to 52 fF on P and 25 fF to 33 fF on each tail over 1 V to 3 V of reverse bias.
The project's own measurement (scripts/layout_rules.py, the rules bench of signoff/baomedi_core.toml in the signoff run) puts the farthest point of any N+ area outside an n-well 16.86 um from a substrate tie, against 20 um, and finds no spacing below the wide-metal rules on Metal1 to Metal5 or TopMetal2.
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
     - error50 row, 21.2 mV to 35.3 mV over the five corners. The model's static error moved from 0.148 mV to 25.9 mV at tt (model bench on a copy of commit 086733e with the patch applied, run outside CI, not repeated since)
   * - input_finger_gate
     - one finger of an input pair strapped to the wrong input in the layout
     - LVS of signoff/baomedi_core.toml

Integration notes
-----------------

- IBIAS takes 0.5 uA from a generator referred to VDD, and every figure here is simulated with exactly 0.5 uA into the pin. Each 1 % of bias error moves the settling time by about 0.5 % and the wake-up by about 0.9 % (see Bias sensitivity). The generator must stop when EN is low. The series switch opens the pin in power-down, and a generator left running drives the pin to its own compliance; the benches model that with a 100 MOhm return to VDD that is connected only in power-down.
- EN is a full-swing input. It drives the enable inverters, so every switch sees the rail on its gate.
- The sample capacitor and the follower are inside the IP. The benches load VOUT with the 0.5 pF and 10 fF of estimated wiring only, so any capacitance that the ADC adds at VOUT lowers the follower pole and must be checked against the phase margin.
- The benches drive each input through 20 kOhm and 2 pF, a column line. Other sources have not been simulated.
- The settling row holds every landing, down to 1 mV from the old output, at tt and ss_cold only. At 85 C a landing of 4 mV to 6 mV takes up to 4.05 us at ff_hot, 4.78 us at ff_hot_wcs and 5.28 us at ss_hot, so a column ADC that samples 4 us after a step at 85 C can take a hand-over error of a few millivolts. At ss_hot two equal inputs also leave 1.31 mV of static error.
- The selector has no clocked logic, so it needs no clock, reset or digital timing.

Reliability exception
---------------------

The enable inverters and the park switches see VDD across their gate oxide, up to 3.6 V, while the kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
Every such device uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The bias, enable and follower blocks are not drawn, so their figures carry estimated wire loads.
The settling row misses 4 us at ff_hot, ss_hot and ff_hot_wcs, the 1 mV static budget is missed at ss_hot and at one hot corner crossing outside the signoff corners (crossings.rst), and signoff/pending lists all three, so this release is not signed off.
The n-well junctions of the wells on P and on the input pairs' tails are an estimate from the kit's deep n-well diode, since the kit's extraction leaves well capacitance out.
The hand-over under mismatch (1 of 16 samples above 4 us at tt) is a record and not a row.
Maximum and minimum selection through I_SUM, and a five-input version, are not part of this release.
