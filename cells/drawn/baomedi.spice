* baomedi as layout/baomedi.py draws it, for the assembly's LVS: the blocks without the estimated loads of
* cells/baomedi.spice, which the assembly's extraction replaces
.subckt baomedi VDD VSS VIN1 VIN2 VIN3 VOUT IBIAS EN
XE VDD VSS EN PD PD_B baomedi_enable
XB VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B baomedi_bias
XC VDD VSS VIN1 VIN2 VIN3 VOUT VR NB NBF NCAS PB PCAS PD PD_B P TP1 TP2 TP3 baomedi_core
XF VDD VSS VR VOUT NB PD baomedi_follower
.ends

.include ../baomedi_enable.spice
.include ../baomedi_bias.spice
.include ../baomedi_core.spice
.include ../baomedi_follower.spice
