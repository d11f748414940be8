Power-down levels
=================

EN low drives PD to VDD and PD_B to VSS.
The series switch opens the IBIAS pin, every bias gate is parked at the rail that turns its devices off, and each signal node is pulled to VSS.
The table lists every node of the selector in power-down.
Nodes marked as settling by leakage have no park switch: every device on them is off, so they carry no current and drift between the rails.

.. list-table::
   :header-rows: 1
   :widths: 22 22 20 36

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
     - the generator's rail
     - series switch XB.XMS open; the generator is off and its 100 MOhm returns the pin to its rail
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
     - VSS by leakage
     - diode stacks whose gates are parked at VSS
   * - V1, V2, V3 (OUT)
     - baomedi_preamp
     - VSS
     - NMOS park switch XMP1
   * - D1, CD
     - baomedi_preamp
     - VDD
     - PMOS park switches XMP3 and XMP2 (mirror and clamp-mirror gates)
   * - T, F1, F2, S1, S2, E1, E2, CT
     - baomedi_preamp
     - settle by leakage
     - tail, sinks, cascodes and clamp tail all off
   * - VR, VRL, P, GU
     - baomedi_rank
     - VSS
     - NMOS park switches XMP1 to XMP4
   * - T1, T2, T3, S, SP1, SP2
     - baomedi_rank
     - settle by leakage
     - rank tails and reference sink off, VR parked
   * - VOUT, VFB
     - baomedi_follower
     - VSS
     - NMOS park switch XMP; the follower's p-well is tied to VOUT
   * - VIN1, VIN2, VIN3
     - inputs
     - driven by the column
     - input pair gates only, so no current flows from the columns
