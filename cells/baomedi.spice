* baomedi
.subckt baomedi VDD VSS VIN1 VIN2 VIN3 VOUT IBIAS EN
XE VDD VSS EN PD PD_B baomedi_enable
XB VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B baomedi_bias
XC VDD VSS VIN1 VIN2 VIN3 VOUT VR NB NBF NCAS PB PCAS PD PD_B baomedi_core
XF VDD VSS VR VOUT NB PD baomedi_follower

* sample capacitor, 0.5 pF
XCS VOUT VSS cap_cmim w=18.26u l=18.26u

* wiring outside the drawn core
CWVR VR VSS 5f
CWVOUT VOUT VSS 10f
CWNB NB VSS 10f
CWNBF NBF VSS 10f
CWNCAS NCAS VSS 10f
CWPB PB VSS 10f
CWPCAS PCAS VSS 10f
.ends
.include baomedi_enable.spice
.include baomedi_bias.spice
.include baomedi_core.spice
.include baomedi_follower.spice
