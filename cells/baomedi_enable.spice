* baomedi_enable
.subckt baomedi_enable VDD VSS EN PD PD_B

* every gate sees the rail, so L is kept at the 3.3 V lengths
XMN1 PD EN VSS VSS sg13_hv_nmos w=1u l=0.6u
XMP1 PD EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XMN2 PD_B PD VSS VSS sg13_hv_nmos w=1u l=0.6u
XMP2 PD_B PD VDD VDD sg13_hv_pmos w=2u l=0.5u
.ends
