* baomedi_bias
.subckt baomedi_bias VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B

* series switch opens the pin in power-down
XMS IBIAS PD_B NB VSS sg13_hv_nmos w=1u l=0.6u

* input diode, four nmos units of 0.125 uA
XMN NB NB VSS VSS sg13_hv_nmos w=6u l=6u ng=4

* pmos line, two units each side
XMG PB NB VSS VSS sg13_hv_nmos w=3u l=6u ng=2
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=2

* folding-sink line, own diode, a third of one sink fed one unit
XMFP NBF PB VDD VDD sg13_hv_pmos w=2u l=4u
XMFA NBF NBF SF VSS sg13_hv_nmos w=0.67u l=10u
XMFB SF NBF VSS VSS sg13_hv_nmos w=0.67u l=10u

* nmos cascode gate, three long segments put the folding nodes near 0.5 V
XMCP NCAS PB VDD VDD sg13_hv_pmos w=2u l=4u
XMCDA NCAS NCAS SC1 VSS sg13_hv_nmos w=0.3u l=10u
XMCDB SC1 NCAS SC2 VSS sg13_hv_nmos w=0.3u l=10u
XMCDC SC2 NCAS VSS VSS sg13_hv_nmos w=0.3u l=10u

* pmos cascode gate, dense diode leaves 0.3 V across the mirror
XMKN PCAS NB VSS VSS sg13_hv_nmos w=1.5u l=6u
XMKD PCAS PCAS VDD VDD sg13_hv_pmos w=1u l=10u

* park
XMP1 NB PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP2 NBF PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP3 NCAS PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP4 PB PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP5 PCAS PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
.ends
