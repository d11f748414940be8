* baomedi_core
* P and the input pairs' tails TP1 to TP3 are ports so that the top level can load them with the junctions
* of their n-wells, which the extraction does not give
.subckt baomedi_core VDD VSS VIN1 VIN2 VIN3 VFB VR NB NBF NCAS PB PCAS PD PD_B P TP1 TP2 TP3
XP1 VDD VSS VIN1 VFB V1 VRL GU P NB NBF NCAS PB PCAS PD PD_B TP1 baomedi_preamp
XP2 VDD VSS VIN2 VFB V2 VRL GU P NB NBF NCAS PB PCAS PD PD_B TP2 baomedi_preamp
XP3 VDD VSS VIN3 VFB V3 VRL GU P NB NBF NCAS PB PCAS PD PD_B TP3 baomedi_preamp
XR VDD VSS V1 V2 V3 VR VRL GU P NB PB PD PD_B baomedi_rank

* dominant poles, 0.23 pF on each output with its wiring, for an f_u of 1.3 MHz or more at 85 C in the
* hand-over; each output crosses the preamplifiers above it to the rank stage, which adds 84 fF, 70 fF and
* 57 fF of extracted wiring to V1, V2 and V3, so each MIM is cut by its own output's wiring
XC1 V1 Z1 cap_cmim w=9.76u l=9.76u
XC2 V2 Z2 cap_cmim w=10.2u l=10.2u
XC3 V3 Z3 cap_cmim w=10.61u l=10.61u

* zeros, 142 kOhm under each MIM: the wiring keeps a third of C1 off the resistor, so the zero sits near
* 4 f_u and the flat gain above it, gm1 R times the MIM's share of C1, stays near 1/4
XZ1A Z1 ZM1 VSS rhigh w=0.5u l=16u $ three segments, each fits across the strip
XZ1B ZM1 ZN1 VSS rhigh w=0.5u l=16u
XZ1C ZN1 VSS VSS rhigh w=0.5u l=16u
XZ2A Z2 ZM2 VSS rhigh w=0.5u l=16u
XZ2B ZM2 ZN2 VSS rhigh w=0.5u l=16u
XZ2C ZN2 VSS VSS rhigh w=0.5u l=16u
XZ3A Z3 ZM3 VSS rhigh w=0.5u l=16u
XZ3B ZM3 ZN3 VSS rhigh w=0.5u l=16u
XZ3C ZN3 VSS VSS rhigh w=0.5u l=16u
.ends
.include baomedi_preamp.spice
.include baomedi_rank.spice
