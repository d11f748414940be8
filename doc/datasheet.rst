Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
The core (three preamplifiers and the rank stage) is drawn and extracted with its wiring capacitance, and the bias, enable and follower blocks are schematics with estimated wire loads.

Unless a section names another run, every figure but the loop bench's comes from the signoff run of 2026-12-24 of both configurations (``signoff run signoff/baomedi_core.toml`` and ``signoff run signoff/baomedi.toml``, both SIGNOFF PASS) on the circuit of commit 086733e, with the extracted core in the whole selector.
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
GU comes from the replica XMRU, a PMOS diode 160 times the clamp that carries 62 nA from P, and P follows VR through a diode of the same current density as the follower on VR, on the same source, so it stays 9 mV to 36 mV above VR over the range and the three corners.
The clamp and its replica sit in an n-well of their own on P, so the clamp is driven by its source with a slope of U_T and its threshold carries no body bias at any level.
It leaks a set fraction of the replica's current with its output at VR.
The lower clamp is an NMOS pair with a 0.125 uA tail comparing V_k with VRL, 0.24 V to 0.29 V below VR, whose reference side drives a 3:1 PMOS mirror into V_k.
Both references come from one follower on VR with diodes on its source, shared by the three preamplifiers.
The clamp current returns to the rails and never to VR.
Each clamp is placed so that its leakage into the median output takes a share of the 1 mV static error budget, and no more, because the hand-over of a preamplifier that becomes the median crawls from where its clamp's current falls below gm1 times the landing (see Hand-over).
The saturated outputs rest 0.24 V to 0.27 V below and 0.18 V to 0.23 V above VR.
With one median input the clamps leak 0.02 nA to 0.59 nA (lower) and 0.09 nA to 0.44 nA (upper) into it, in opposite directions, at most 0.43 nA net, which is 0.15 mV referred to the input (benches/clamps.sp, operating points at medians of 0.75 V, 1.2 V and 1.65 V, run outside CI on the schematic at tt, ss_cold and ff_hot).
The settle and loop benches print the clamp currents at the median at every corner.

Specification
-------------

Every row of the specification at the three signoff corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, passives wcs) and ff_hot (ff, 3.6 V, 85 C, passives bcs).
Rows given at tt alone are held there by the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 10 11 11 11 27

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - wrong median picks (function bench)
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - median error, inputs 50 mV apart
     - 5 mV
     - 0.24 mV
     - 0.16 mV
     - 0.54 mV
     - extracted core, and the core alone in signoff/baomedi_core.toml
   * - median error, two inputs 20 mV apart
     - 10 mV
     - 0.21 mV
     - 0.16 mV
     - 0.50 mV
     - extracted core
   * - offset sigma, 30 mismatch samples
     - 4 mV
     - 2.07 mV
     -
     -
     - extracted core; model 2.91 mV
   * - loop phase margin
     - 50 deg
     - 55.4 deg
     - 56.3 deg
     - 53.9 deg
     - extracted core
   * - settling to 2 mV after a 1 V step, every landing
     - 4 us
     - 3.41 us
     - 3.68 us
     - 3.81 us
     - extracted core
   * - wake-up to 2 mV of the median
     - 10 us
     - 5.96 us
     - 6.19 us
     - 5.71 us
     - extracted core
   * - supply current, active
     - 8 uA
     - 7.39 uA
     -
     -
     - extracted core
   * - supply current, powered down at 85 C
     - 50 nA
     - 0.18 nA
     -
     -
     - extracted core
   * - output noise, 1 Hz to 1 MHz (stretch)
     - 300 uV
     - 203 uV
     - 166 uV
     - 253 uV
     - extracted core, from .noise; model 202 uV at tt
   * - model against transistors, static median error
     - 1 mV
     - 0.00002 mV
     -
     -
     - model and extracted core

signoff prints the rows as met "on the schematic" because the bias, enable and follower blocks have no layout, and its note names them.
The two median-error rows read the output 5 us (error50) and 6 us (error20) after each step, so they include the slow end of settling.
The operating point of the same inputs gives 0.15 mV at worst at tt (model bench of the same run).
The settling row holds every landing of a non-median input that becomes the median, down to 1 mV from the old output (see Hand-over), and the settle bench prints its final static error beside it, 0.75 mV at most, from a case with two inputs equal at 1.70 V.
Outside the three corners, the corner crossings of crossings.rst meet every row on the extracted core but the settling row at two hot crossings (5.14 us at ss, 85 C, 3.0 V and 4.50 us at ff, 85 C, 3.6 V with wcs passives), where two equal inputs at 1.70 V also leave up to 1.40 mV of static error. Both are listed in signoff/pending.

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
     - 5,390
     - 3,730
   * - preamplifier gain A_s, balance to operating point
     - 3,870
     - 2,650
   * - balance level V_bal
     - 2.645 V
     - 2.645 V
   * - input offset at balance V_os,bal
     - 0.296 mV
     - 0.297 mV
   * - rank gain g_r, offset V_os,r
     - 0.988, -21.2 mV
     - 0.989, -11.0 mV
   * - follower gain g_f, shift V_sh
     - 0.986, 0.552 V
     - 0.987, 0.564 V
   * - static error, model and transistors
     - +0.0563 mV, +0.0563 mV
     - -0.1301 mV, -0.1302 mV

The error is the finite gain's part, (V_bal - V_k,need) / A_s (0.353 mV at a median of 0.75 V, 0.167 mV at 1.65 V), less the offset at balance (0.30 mV).
The offset at balance is mostly the clamps' net leakage at that level referred to the input.
The error falls as the median rises because the output needed comes closer to the balance level.
The preamplifier's gain near the operating point (3,700 to 5,400) is lower than the clamps alone would leave, because their references follow VR with a gain a little off one, so part of their leakage conductance of a few tens of nS loads V_k.
Over the thirteen input sets the worst static error is 0.148 mV at tt for both the model and the transistors (whole selector at its operating point), and the largest difference between them is 19 nV.
The model has not been run at ss_cold or ff_hot on this circuit.

The offset sigma is the root sum of squares of one mismatch run for each device group, 30 fixed seeds each, with the kit's mismatch switched off (mm_ok=0) on every other device.

.. list-table::
   :header-rows: 1

   * - Group
     - sigma at tt (model)
   * - input pairs
     - 1.52 mV
   * - PMOS mirrors
     - 1.99 mV
   * - folding sinks
     - 1.48 mV
   * - rank pairs
     - 0.027 mV
   * - every other device
     - 0.104 mV
   * - root sum of squares
     - 2.91 mV

The offset row's own 30 samples give 2.07 mV, within the spread that 30 samples allow.
Rank-stage mismatch is divided by the preamplifier's gain, so the offset is the median preamplifier's own.

The model's noise is v_n,out^2 = |H|^2 v_n,in^2 + |S|^2 v_n,f^2, integrated from 1 Hz to 1 MHz.
v_n,in is the core's noise referred to the median input (through its 20 kOhm column), taken with the core opened at VFB at its operating point, and v_n,f the follower's own noise at VOUT.
H = F G / (1 + F G_fb) and S = 1 / (1 + F G_fb) come from the AC gains to VR from the median input (G) and from VFB (G_fb), and the follower's gain F.
The model gives 202 uV at tt against 203 uV from the noise bench.

Loop
----

The loop gain is measured by a voltage source in series between VOUT and VFB, with one median input, two inputs equal, three inputs equal and the median at 0.75 V and 1.65 V.
The table gives the worst state at each corner, from the loop bench of ``.ci/run`` on the final commit of this release, with the core extracted. Its clamp probes there take NB, PD and PD_B through copies, which moved the figures of the signoff run on commit 086733e by 0.03 deg and 0.01 MHz at most.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - phase margin
     - 55.4 deg
     - 56.3 deg
     - 53.9 deg
   * - unity-gain frequency
     - 1.47 MHz
     - 1.58 MHz
     - 1.34 MHz
   * - DC loop gain
     - 71.2 dB
     - 70.9 dB
     - 68.9 dB
   * - VR pole
     - 5.18 MHz
     - 5.94 MHz
     - 4.43 MHz
   * - follower (VOUT) pole
     - 6.99 MHz
     - 7.55 MHz
     - 6.35 MHz
   * - PMOS mirror pole
     - 8.12 MHz
     - 9.32 MHz
     - 6.91 MHz
   * - clamp current into the median output, upper and lower
     - 0.60, 0.19 nA
     - 0.60, 0.06 nA
     - 0.59, 0.44 nA

The extracted wiring on VR (about 26 fF in the core and 5 fF estimated at the top level) puts the VR pole at 3.3 to 3.8 times the unity-gain frequency, short of the 5.5 times of the phase budget.
C1 of 0.27 pF raises the unity-gain frequency for the hand-over, and the mirror of 20 um2 a device keeps its pole above 5 times the unity-gain frequency, so the phase margin holds 53.9 degrees at ff_hot.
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
   * - lower clamp phase margin
     - 74.9 deg
     - 75.4 deg
     - 74.5 deg
   * - lower clamp unity-gain frequency
     - 1.19 MHz
     - 1.29 MHz
     - 1.08 MHz
   * - lower clamp overshoot
     - 13.0 %
     - 11.4 %
     - 14.5 %
   * - upper clamp overshoot
     - 1.3 %
     - 0.9 %
     - 2.1 %

The overshoot of the lower clamp comes from its turn-on.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall by a threshold on the pair's 0.125 uA tail while V_k keeps slewing.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.
At the nine corner crossings of crossings.rst, run outside CI on the extracted core, the lower clamp keeps 72.6 deg or more and overshoots by 16.0 % at most, at ss, -20 C and 3.0 V with bcs passives.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V, with the core extracted (run outside CI on 2026-12-24 on commit 086733e).
The error stays below 0.62 mV, and its largest value is at the corners of the curve where two inputs are equal, because there the two preamplifier outputs share the rank current and each sits about n U_T ln 3 from VR, nearer one of its clamps.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
Its clamp's current carries it toward VR until that current falls to gm1 times the landing, and from there it crawls on gm1 times the landing alone.
The crawl is C1 s ln(landing / e_leak) / (gm1 x landing), where s is the clamp's slope (n U_T for the lower clamp, U_T for the source-driven upper clamp) and e_leak its leakage at the median referred to the input, so the worst landing lies near 4 mV to 6 mV.
Below 3 mV the output starts within 1 mV of the 2 mV band and needs to move less than the crawl delays it.
The plot gives the time from the input step to the last exit of VOUT from 2 mV of the new median, as the settling row measures it, for landings from 1 mV to 50 mV near the top of the range (rising step from the lower clamp), near the bottom (falling step from the upper clamp) and at mid-range in both directions (0.5 V steps).
It is made by ``make handover`` (benches/handover.sp at tt, ss_cold and ff_hot, run outside CI on 2026-12-24 on commit 086733e, with the core extracted).
Every case meets 4 us, and the slowest are 3.32 us at tt (top, rising, 5 mV), 3.64 us at ss_cold (top, rising, 4 mV) and 3.74 us at ff_hot (bottom, falling, 5 mV).
The settle bench holds the landings of 1, 2.5, 3, 4, 5, 6 and 10 mV near both ends in the row itself, and prints the 5 mV landing at mid-range beside it (3.02 us, 3.23 us and 2.99 us at tt, ss_cold and ff_hot in the signoff run).
The output passes up to 16.5 mV from the new median on the way (settle bench, peak error of the 10 mV landing at ff_hot), because the 1 V step of the input couples into the loop before the hand-over.

Noise spectrum
--------------

.. image:: noise.png

The output noise density with the inputs at 0.9 V, 1.2 V and 1.5 V, from the noise bench at tt, ss_cold and ff_hot, made by ``make noise`` (run outside CI on 2026-12-24 on commit 086733e with the core extracted).
Flicker noise sets the density below a few kHz, and above it the density is flat up to the peaking near the loop's unity-gain frequency.
The row integrates 1 Hz to 1 MHz, but the column ADC samples the noise up to the follower's bandwidth.
The noise bench therefore also prints the output noise from 1 Hz to 100 MHz, which the ADC's noise budget must take.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_cold
     - ff_hot
   * - 1 Hz to 1 MHz (the row)
     - 203 uV
     - 166 uV
     - 253 uV
   * - 1 Hz to 100 MHz
     - 596 uV
     - 517 uV
     - 691 uV

The figures come from the noise bench of the signoff run.
Most of the full-band noise lies in the peaking between 1 MHz and a few MHz.
ngspice's .noise is a small-signal estimate at the operating point, and the integrals of the plotted spectra agree with the bench within 1 %.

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
The supply bench of the signoff run measures 7.39 uA at tt, counted as I(VDD) plus I(IBIAS), and the split of the difference between branches has not been measured.
In power-down the supply_off bench of the same run measures 0.18 nA at tt and 85 C.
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
``signoff extract signoff/baomedi_core.toml baomedi_core`` puts about 26 fF on VR, 36 fF to 39 fF on each V_k, 46 fF on GU, 47 fF on VRL and 66 fF on P, and VR's tracks keep an empty track on each side.
Substrate and n-well ties lie within the kit's latch-up distances, as the kit's deck checks (LU.a, LU.b).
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
     - error50 row, 21.3 mV to 31.9 mV. The model's static error moves from 0.148 mV to 25.9 mV at tt (model bench on a copy of commit 086733e with the patch applied, run outside CI)
   * - input_finger_gate
     - one finger of an input pair strapped to the wrong input in the layout
     - LVS of signoff/baomedi_core.toml

Integration notes
-----------------

- IBIAS takes 0.5 uA from a generator referred to VDD. The generator must stop when EN is low. The series switch opens the pin in power-down, and a generator left running drives the pin to its own compliance.
- EN is a full-swing input. It drives the enable inverters, so every switch sees the rail on its gate.
- The sample capacitor and the follower are inside the IP. The benches load VOUT with the 0.5 pF and 10 fF of estimated wiring only, so any capacitance that the ADC adds at VOUT lowers the follower pole and must be checked against the phase margin.
- The benches drive each input through 20 kOhm and 2 pF, a column line. Other sources have not been simulated.
- The settling row holds every landing, down to 1 mV from the old output, at tt, ss_cold and ff_hot. At ss, 85 C and 3.0 V a landing of 4 mV to 6 mV near the top of the range, and at ff, 85 C and 3.6 V with wcs passives one near the bottom, takes up to 5.14 us (see crossings.rst).
- The selector has no clocked logic, so it needs no clock, reset or digital timing.

Reliability exception
---------------------

The enable inverters and the park switches see VDD across their gate oxide, up to 3.6 V, while the kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
Every such device uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The bias, enable and follower blocks are not drawn, so their figures carry estimated wire loads.
The settling row and the 1 mV static budget are missed at two hot corner crossings outside the signoff corners (crossings.rst), and signoff/pending lists them.
Maximum and minimum selection through I_SUM, and a five-input version, are not part of this release.
