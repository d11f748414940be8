* baomedi
.subckt baomedi VDD VSS VIN1 VIN2 VIN3 VOUT IBIAS EN
XE VDD VSS EN PD PD_B baomedi_enable
XB VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B baomedi_bias
XC VDD VSS VIN1 VIN2 VIN3 VOUT VR NB NBF NCAS PB PCAS PD PD_B P TP1 TP2 TP3 baomedi_core
XF VDD VSS VR VOUT NB PD baomedi_follower

* sample capacitor, 0.5 pF
XCS VOUT VSS cap_cmim w=18.26u l=18.26u

XW VSS VR VOUT NB NBF NCAS PB PCAS P TP1 TP2 TP3 baomedi_loads
.ends

* estimated loads that no drawn block's extraction carries, kept in one place so that the loop bench,
* which opens the top level at VFB, loads the selector exactly as the top level does
.subckt baomedi_loads VSS VR VOUT NB NBF NCAS PB PCAS P TP1 TP2 TP3
* wiring outside the drawn core
CWVR VR VSS 5f
CWVOUT VOUT VSS 10f
CWNB NB VSS 10f
CWNBF NBF VSS 10f
CWNCAS NCAS VSS 10f
CWPB PB VSS 10f
CWPCAS PCAS VSS 10f

* n-well junctions to the substrate of the core's wells on signal nets: the clamps' and the replica's wells
* on P, and each input pair's well on its tail. Neither the kit's Magic extraction (its extract section leaves
* well capacitance to be done) nor the MOS models (no well diode) give them, so they are an estimate: the
* kit's nearest junction model, the deep n-well diode ddnwpsub of diodes.lib, at the area and perimeter that
* make layout prints for the drawn wells (build/gds/baomedi_core_wells.txt; make wells compares the two)
XJP P VSS ddnwpsub ab=167.97p pb=99.68u
XJT1 TP1 VSS ddnwpsub ab=196.92p pb=57.52u
XJT2 TP2 VSS ddnwpsub ab=196.92p pb=57.52u
XJT3 TP3 VSS ddnwpsub ab=196.92p pb=57.52u
.ends

.include baomedi_enable.spice
.include baomedi_bias.spice
.include baomedi_core.spice
.include baomedi_follower.spice
