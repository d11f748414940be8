Power-down levels
=================

EN low drives PD to VDD and PD_B to VSS.
The series switch opens the IBIAS pin, every bias gate is parked at the rail that turns its devices off, and every other node is held at a rail by a park device or by a device that stays on.
No node is left floating, so the power-down operating point converges without ngspice's transient fallback.

The table lists every node of the selector in power-down with its level from an operating point at tt (3.3 V, 27 C) of the supply_off circuit (EN low, generator off, VIN1 = 0.9 V, VIN2 = 1.2 V, VIN3 = 1.5 V), run once outside CI through scripts/crossing.py on the schematic.
Nodes listed at VSS print 0.1 uV or less, and nodes listed at VDD print 3.300 V.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 44

   * - Node
     - Block
     - Level
     - Held by
   * - PD, PD_B
     - baomedi_enable
     - VDD, VSS
     - the enable inverters
   * - IBIAS
     - pin
     - 3.300 V
     - series switch XB.XMS open, so the generator's 100 MOhm returns the pin to its rail
   * - NB, NBF, NCAS
     - baomedi_bias
     - VSS
     - NMOS park switches XMP1 to XMP3
   * - PB, PCAS
     - baomedi_bias
     - VDD
     - PMOS park switches XMP4 and XMP5
   * - SF, SC1, SC2
     - baomedi_bias
     - VSS
     - NMOS park switches XMP6 to XMP8
   * - V1, V2, V3 (OUT)
     - baomedi_preamp
     - VSS
     - NMOS park switch XMP1
   * - D1, CD
     - baomedi_preamp
     - VDD
     - PMOS park switches XMP3 and, in the lower clamp, XMP2 (mirror and clamp-mirror gates)
   * - T, E1, E2
     - baomedi_preamp
     - VDD
     - PMOS park switches XMP4 to XMP6
   * - F1, F2
     - baomedi_preamp
     - VDD
     - the input pair, which stays on with its gates at the column voltages and its source T at VDD, while the sinks and cascodes are off
   * - S1, S2, CT
     - baomedi_preamp
     - VSS
     - NMOS park switches XMP7, XMP8 and, in the lower clamp, XMP9
   * - VR, VRL, P, GU
     - baomedi_rank
     - VSS
     - NMOS park switches XMP1 to XMP4. P is also the n-well of the upper clamps and their replica, which then sits at VSS with their sources
   * - T1, T2, T3, S
     - baomedi_rank
     - VSS
     - NMOS park switches XMP5 to XMP8
   * - VOUT, VFB
     - baomedi_follower
     - VSS
     - NMOS park switch XMP, with the follower's p-well tied to VOUT
   * - VIN1, VIN2, VIN3
     - inputs
     - driven by the column
     - input pair gates only, so no current flows from the columns
