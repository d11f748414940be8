* baomedi_bias
.subckt baomedi_bias VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B

* series switch opens the pin in power-down
XMS IBIAS PD_B NB VSS sg13_hv_nmos w=1u l=0.6u $ rail-driven gate, 3.3 V length

* input diode
XMN NB NB VSS VSS sg13_hv_nmos w=6u l=6u ng=4 $ four nmos units of 0.125 uA

* pmos line
XMG PB NB VSS VSS sg13_hv_nmos w=3u l=6u ng=2 $ two units, 0.25 uA
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=2 $ two pmos units of 0.125 uA

* folding-sink line, own diode
XMFP NBF PB VDD VDD sg13_hv_pmos w=6u l=4u ng=3 $ three units, so the line charges its 0.9 pF of sink gates in about 2 us
XMFA NBF NBF SF VSS sg13_hv_nmos w=2u l=10u $ one sink, which then carries the same three units
XMFB SF NBF VSS VSS sg13_hv_nmos w=2u l=10u

* nmos cascode gate
XMCP NCAS PB VDD VDD sg13_hv_pmos w=2u l=4u
XMCDA NCAS NCAS SC1 VSS sg13_hv_nmos w=0.3u l=10u $ three dense segments put the folding nodes near 0.45 V
XMCDB SC1 NCAS SC2 VSS sg13_hv_nmos w=0.3u l=10u
XMCDC SC2 NCAS VSS VSS sg13_hv_nmos w=0.3u l=10u

* pmos cascode gate
XMKN PCAS NB VSS VSS sg13_hv_nmos w=1.5u l=6u $ one unit
XMKD PCAS PCAS VDD VDD sg13_hv_pmos w=1u l=10u $ dense, leaves 0.3 V across the mirror

* park
XMP1 NB PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ rail-driven gates, 3.3 V lengths
XMP2 NBF PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP3 NCAS PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP4 PB PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP5 PCAS PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP6 SF PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP7 SC1 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP8 SC2 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
.ends
