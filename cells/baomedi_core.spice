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
XC1 V1 VSS cap_cmim w=9.76u l=9.76u
XC2 V2 VSS cap_cmim w=10.2u l=10.2u
XC3 V3 VSS cap_cmim w=10.61u l=10.61u
.ends
.include baomedi_preamp.spice
.include baomedi_rank.spice
