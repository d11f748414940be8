* baomedi
.subckt baomedi VDD VSS VIN1 VIN2 VIN3 VOUT IBIAS EN
XE VDD VSS EN PD PD_B baomedi_enable
XB VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B baomedi_bias
XC VDD VSS VIN1 VIN2 VIN3 VOUT VR NB NBF NCAS PB PCAS PD PD_B P TP1 TP2 TP3 baomedi_core
XF VDD VSS VR VOUT NB PD baomedi_follower

XW VSS VR VOUT NB NBF NCAS PB PCAS P TP1 TP2 TP3 VDD PD PD_B IBIAS EN baomedi_loads
.ends

* loads that no block's extraction carries, kept in one place so that the loop bench, which opens the top
* level at VFB, loads the selector exactly as the top level does
.subckt baomedi_loads VSS VR VOUT NB NBF NCAS PB PCAS P TP1 TP2 TP3 VDD PD PD_B IBIAS EN
* wiring of the assembly outside the blocks: the bridges between them and the rails along the strip, from
* make wire-loads (scripts/wire_loads.py) on the extraction of the strip with the zeros drawn, 557.8 um long
CWVR VR VSS 0.05f
CWVOUT VOUT VSS 0.27f
CWNB NB VSS 0.66f
CWNBF NBF VSS 0.42f
CWNCAS NCAS VSS 0.35f
CWPB PB VSS 0.45f
CWPCAS PCAS VSS 0.19f
CWPD PD VSS 5.86f
CWPDB PD_B VSS 0.55f
CWIBIAS IBIAS VSS 97.07f
CWEN EN VSS 99.27f

* the follower's isolated p-well on VOUT and its ring on VDD, which no extraction gives either: the kit's
* isolbox junctions at the areas and perimeters that layout/baomedi_follower.py draws (the ring's n-well
* widened 0.38 um each side)
XISO VOUT VDD VSS isolbox w=9.6u l=10u aw=48.12p pw=27.76u ab=111.47p pb=42.24u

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
