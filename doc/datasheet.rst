Baomedi datasheet
=================

Baomedi selects the median of three column voltages and holds it on an internal 0.5 pF cap_cmim sample capacitor for the column ADC.
It is built from sg13_hv devices of IHP SG13G2 and runs from 3.0 V to 3.6 V over -20 C to 85 C.
All figures here are from the schematic, with estimated wire loads, unless a line says otherwise.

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
Its dominant pole is set by C1, a 0.29 pF cap_cmim from V_k to VSS.

Rank pair k compares V_k with the rank node VR.
A pair whose input is below VR sends its whole tail current I_SS = 0.375 uA into its diode half on VR, and a pair whose input is above sends none.
Three matched PMOS units of I_SS/2 feed I_SUM = 1.5 I_SS into VR, so the current balances only when the median pair splits its tail current evenly, which puts VR at the median preamplifier output.
The follower, an NMOS in an isolated p-well tied to VOUT, sets VOUT = VR - VGS, and the median preamplifier closes the loop.

Every preamplifier output is clamped near VR, so a preamplifier whose input is not the median rests just past the rank threshold.
The upper clamp is a PMOS from V_k to VSS whose gate GU comes from a replica biased at P = VR + 0.2 V.
The lower clamp is an NMOS pair comparing V_k with VRL = VR - 0.28 V, whose reference side drives a 6:1 PMOS mirror into V_k.
Both references come from one follower on VR with diodes of other current densities on its source, shared by the three preamplifiers.
The clamp current returns to the rails and never to VR.
At tt the saturated outputs rest 0.26 V to 0.28 V below and 0.22 V to 0.26 V above VR, with the median at 0.75 V and at 1.65 V (benches/clamps.sp, an operating point run once outside CI).

Loop
----

The loop gain is measured by a voltage source in series between VOUT and VFB, with one median input, two inputs equal, three inputs equal and the median at 0.75 V and 1.65 V.
The table gives the worst state at each corner from the loop bench of the run named in the README.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - phase margin
     - 59.3 deg
     - 60.3 deg
     - 58.0 deg
   * - unity-gain frequency
     - 1.40 MHz
     - 1.51 MHz
     - 1.28 MHz
   * - DC loop gain
     - 79.0 dB
     - 84.3 dB
     - 71.1 dB
   * - VR pole
     - 6.65 MHz
     - 7.46 MHz
     - 5.81 MHz
   * - follower (VOUT) pole
     - 7.34 MHz
     - 7.91 MHz
     - 6.68 MHz
   * - PMOS mirror pole
     - 7.30 MHz
     - 9.37 MHz
     - 5.67 MHz

At ff_hot the VR pole sits at 4.5 times the unity-gain frequency, short of the 5.5 times of the phase budget, and the follower pole at 5.2 times.
The phase margin still holds 58 degrees there, 8 degrees above the row.

The lower clamp is a feedback loop of its own, in which the NMOS pair compares V_k with VRL and its 6:1 mirror drives V_k.
The loop bench takes its loop gain from preamplifier 1 in the state with VIN1 = 0.9 V, 0.3 V below the output, where the input pair is fully switched and V_k follows VRL through the clamp alone.
With unity feedback the loop gain is h/(1 - h), where h = V_k/VRL in the AC run that drives current into VR.
The bench also steps VIN1 by 0.3 V from the state with two equal inputs at 1.2 V into each clamp, and prints how far V_k passes its final level, relative to its move against VR.
The bench prints them as lower_clamp_pm_deg, lower_clamp_unity_hz, lower_clamp_overshoot_pct and upper_clamp_overshoot_pct.
The figures below are schematic, from ``signoff sim signoff/baomedi.toml loop --corner CORNER --schematic`` at each corner, with the core's schematic carrying no estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - lower clamp phase margin
     - 68.7 deg
     - 69.8 deg
     - 67.4 deg
   * - lower clamp unity-gain frequency
     - 1.00 MHz
     - 1.05 MHz
     - 0.94 MHz
   * - lower clamp overshoot
     - 34 %
     - 30 %
     - 40 %
   * - upper clamp overshoot
     - 2.4 %
     - 1.6 %
     - 3.6 %

The overshoot of the lower clamp comes from its turn-on, not from its phase margin.
Until the clamp conducts, its mirror gate CD sits near VDD and must fall about 0.3 V on the pair's 62 nA tail while V_k keeps slewing, so V_k passes its rest level by 78 mV to 114 mV and returns to it within about 0.7 us without ringing.
The upper clamp is a single PMOS with its source on V_k and its gate on GU, and it closes no loop beyond that device.

Transfer curve
--------------

.. image:: transfer.png

The curve is made by ``make demo`` at tt with VIN1 = 0.9 V and VIN2 = 1.5 V.
The error stays below 0.3 mV, and its largest value is at the corners of the curve where two inputs are equal.

Hand-over
---------

.. image:: handover.png

When a preamplifier whose input was not the median becomes the median, it leaves its clamp with an overdrive equal to the landing, the distance of the new median from the old output.
The plot gives the time from the input step to 90 % of the output's move, for landings from 3 mV to 50 mV, made by ``make handover`` (benches/handover.sp at tt, ss_cold and ff_hot, outside CI).
The time grows as one over the landing.
At 20 mV it is 2.4 us or less. It passes 4 us below landings of 8 mV to 11 mV when the input leaves the upper clamp, and below 5 mV to 6 mV when it leaves the lower clamp.
The settling row holds only for inputs at least 20 mV apart before and after the step.

Current
-------

The branch currents are set by mirror ratios from IBIAS in units of 0.125 uA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Design current
   * - IBIAS diode, PB generator, NBF, NCAS and PCAS lines
     - 1.125 uA
   * - three preamplifiers, tail 0.25 uA and sinks of 2 x 0.375 uA
     - 2.25 uA
   * - clamp references (0.44 uA) and lower-clamp tails (3 x 62 nA)
     - 0.63 uA
   * - three rank tails of 0.375 uA
     - 1.125 uA
   * - follower sink
     - 1.0 uA
   * - the two clamped preamplifiers, 0.25 uA each
     - 0.5 uA

The branches add up to 6.63 uA. The supply bench measures 7.10 uA at tt on the schematic, counted as I(VDD) plus I(IBIAS), in the run named in the README; the split of the difference between branches has not been measured.
In power-down the supply_off bench of the same run measures 0.19 nA at tt and 85 C.
Every node's level in power-down is listed in power_down.rst.

Reliability exception
---------------------

The enable inverters and the park switches see VDD across their gate oxide, up to 3.6 V, while the kit rates sg13_hv gates at 3.3 V at 27 C for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
Every such device uses at least those lengths, and the 0.3 V excess at the top of the supply range is a reliability exception of this IP.

Limits of this release
----------------------

The core is not drawn, so no figure comes from an extracted layout yet.
The Python model of error, offset and noise is not written yet.
