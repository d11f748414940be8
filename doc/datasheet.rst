Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
The core (three preamplifiers and the rank stage) is drawn and extracted with its wiring capacitance, and the bias, enable and follower blocks are schematics with estimated wire loads.
Every figure names the run that made it and says which netlist it comes from.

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
Its dominant pole is set by C1, a 0.33 pF cap_cmim from V_k to VSS.

Rank pair k compares V_k with the rank node VR.
A pair whose input is below VR sends its whole tail current I_SS = 0.375 uA into its diode half on VR, and a pair whose input is above sends none.
Three matched PMOS units of I_SS/2 feed I_SUM = 1.5 I_SS into VR, so the current balances only when the median pair splits its tail current evenly, which puts VR at the median preamplifier output.
The follower, an NMOS in an isolated p-well tied to VOUT, sets VOUT = VR - VGS, and the median preamplifier closes the loop.

Every preamplifier output is clamped near VR, so a preamplifier whose input is not the median rests just past the rank threshold.
The upper clamp is a PMOS from V_k to VSS whose gate GU comes from a replica biased at P = VR + 0.2 V.
The lower clamp is an NMOS pair with a 0.125 uA tail comparing V_k with VRL = VR - 0.28 V, whose reference side drives a 3:1 PMOS mirror into V_k.
Both references come from one follower on VR with diodes of other current densities on its source, shared by the three preamplifiers.
The clamp current returns to the rails and never to VR.
The saturated outputs rest 0.25 V to 0.30 V below and 0.22 V to 0.29 V above VR, and the clamps leak at most 0.39 nA into a preamplifier output at the median (benches/clamps.sp, operating points run outside CI on the schematic at five corners, listed in crossings.rst).

Loop
----

The loop gain is measured by a voltage source in series between VOUT and VFB, with one median input, two inputs equal, three inputs equal and the median at 0.75 V and 1.65 V.
The table gives the worst state at each corner, from the loop bench of the signoff run named in the README, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - phase margin
     - 58.1 deg
     - 59.3 deg
     - 56.6 deg
   * - unity-gain frequency
     - 1.24 MHz
     - 1.34 MHz
     - 1.14 MHz
   * - DC loop gain
     - 80.2 dB
     - 85.3 dB
     - 71.3 dB
   * - VR pole
     - 5.13 MHz
     - 5.88 MHz
     - 4.40 MHz
   * - follower (VOUT) pole
     - 7.00 MHz
     - 7.55 MHz
     - 6.35 MHz
   * - PMOS mirror pole
     - 6.21 MHz
     - 7.88 MHz
     - 4.91 MHz

The extracted wiring on VR (about 27 fF in the core and 5 fF estimated at the top level) puts the VR pole at 3.9 to 4.4 times the unity-gain frequency, short of the 5.5 times of the phase budget.
C1 was sized up to 0.33 pF for that reason, and the phase margin holds 56.6 degrees at ff_hot.

The lower clamp is a feedback loop of its own, in which the NMOS pair compares V_k with VRL and its 3:1 mirror drives V_k.
The loop bench takes its loop gain from preamplifier 1 in the state with VIN1 = 0.9 V, 0.3 V below the output, where the input pair is fully switched and V_k follows VRL through the clamp alone.
With unity feedback the loop gain is h/(1 - h), where h = V_k/VRL in the AC run that drives current into VR.
The bench also steps VIN1 by 0.3 V from the state with two equal inputs at 1.2 V into each clamp, and prints how far V_k passes its final level, relative to its move against VR.
The figures below come from the same signoff run, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - lower clamp phase margin
     - 77.7 deg
     - 78.0 deg
     - 77.5 deg
   * - lower clamp unity-gain frequency
     - 0.98 MHz
     - 1.06 MHz
     - 0.89 MHz
   * - lower clamp overshoot
     - 8.0 %
     - 6.6 %
     - 9.6 %
   * - upper clamp overshoot
     - 2.0 %
     - 1.6 %
     - 2.8 %

The overshoot of the lower clamp comes from its turn-on.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall by a threshold on the pair's 0.125 uA tail while V_k keeps slewing.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.
At the nine corner crossings of crossings.rst, run outside CI on the extracted core, the lower clamp keeps 75.8 deg or more and overshoots by 11.4 % at most, at ff, -20 C and 3.6 V.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V, with the core extracted.
The error stays below 0.15 mV, and its largest value is at the corners of the curve where two inputs are equal.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
The plot gives the time from the input step to 90 % of the output's move, for landings from 3 mV to 50 mV, made by ``make handover`` (benches/handover.sp at tt, ss_cold and ff_hot, outside CI, with the core extracted).
The time grows as one over the landing.
At 20 mV it is 2.6 us or less. It passes 4 us below landings of 8 mV to 9 mV when the input leaves the lower clamp, and below 9 mV to 12 mV when it leaves the upper clamp.
The settling row holds only for inputs at least 20 mV apart before and after the step.

Current
-------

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
The supply bench measures 7.39 uA at tt, counted as I(VDD) plus I(IBIAS), in the signoff run named in the README, and the split of the difference between branches has not been measured.
In power-down the supply_off bench of the same run measures 0.18 nA at tt and 85 C.
Every node's level in power-down is listed in power_down.rst.

Layout
------

.. image:: core_layout.png

The core is drawn by layout/baomedi_core.py (``make layout``) from the kit's SG13_dev PCells, one finger a PCell, in rows of transistors with metal3 tracks between them.
It measures 111.4 um by 151.7 um, 16,894 um2 as signoff reports it, and its DRC and LVS are clean in signoff/baomedi_core.toml.
Gates strap down and diffusions strap up on metal2 to the tracks, and metal4 trunks join a net's tracks.
The three preamplifiers are one cell, placed side by side in one orientation, so their shared nets (the bias lines, supplies, VFB, VRL and GU) run on full-width tracks that join by abutment, and one metal4 spine on the left of the core takes them to the rank stage.
The rank stage sits under the preamplifiers, and each preamplifier output reaches its rank pair by one metal4 riser.
C1 sits over each preamplifier's transistors on Metal5 and TopMetal1.

.. list-table::
   :header-rows: 1

   * - Devices
     - Placement
   * - input pair XM1, XM2
     - four fingers of 10 um in ABBA order with a dummy at each end, in an n-well of their own on T
   * - PMOS mirror XML1, XML2
     - four fingers of 10 um in ABBA order with a dummy at each end
   * - folding sinks XMS1, XMS2
     - cross-quad over two rows, the upper segments of both sinks in one row and the lower segments in the other, with a dummy at each row end
   * - rank pairs XMA, XMB
     - each pair's halves interdigitated (ABBA) in one row with a dummy at each end
   * - rank tails XMT1 to XMT3
     - one common-centroid row (1 2 3, tie, 3 2 1) with a dummy at each end
   * - I_SUM units XMU1 to XMU3
     - one common-centroid row (1 2 3, tie, 3 2 1) with a dummy at each end
   * - clamp devices
     - in the bottom rows of each preamplifier, next to the rank stage that makes VRL and GU

The rank pairs sit in the top row of the rank stage with the tails and the I_SUM units under them, so VR and the tail nodes stay short.
``signoff extract signoff/baomedi_core.toml baomedi_core`` puts about 27 fF on VR, 33 fF to 36 fF on each V_k, 45 fF on GU and 56 fF on VRL, and VR's tracks keep an empty track on each side.
Substrate and n-well ties lie within the kit's latch-up distances, as the kit's deck checks (LU.a, LU.b).

Reliability exception
---------------------

The enable inverters and the park switches see VDD across their gate oxide, up to 3.6 V, while the kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
Every such device uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The bias, enable and follower blocks are not drawn, so their figures carry estimated wire loads.
The Python model of error, offset and noise is not written yet.
