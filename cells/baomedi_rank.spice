* baomedi_rank
.subckt baomedi_rank VDD VSS V1 V2 V3 VR VRL GU NB PB PD PD_B

* rank pairs, I_SS = three nmos units each; L=1u keeps DIBL from pulling the median pair off VR
XMA1 VDD V1 T1 VSS sg13_hv_nmos w=4u l=1u
XMB1 VR VR T1 VSS sg13_hv_nmos w=4u l=1u
XMT1 T1 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3
XMA2 VDD V2 T2 VSS sg13_hv_nmos w=4u l=1u
XMB2 VR VR T2 VSS sg13_hv_nmos w=4u l=1u
XMT2 T2 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3
XMA3 VDD V3 T3 VSS sg13_hv_nmos w=4u l=1u
XMB3 VR VR T3 VSS sg13_hv_nmos w=4u l=1u
XMT3 T3 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3

* I_SUM, three matched units of I_SS/2
XMU1 VR PB VDD VDD sg13_hv_pmos w=3u l=4u
XMU2 VR PB VDD VDD sg13_hv_pmos w=3u l=4u
XMU3 VR PB VDD VDD sg13_hv_pmos w=3u l=4u

* clamp references: follower from VR, then diodes of other densities on its source
XMF1 VDD VR S VSS sg13_hv_nmos w=1u l=10u
XMF2 VRL VRL S VSS sg13_hv_nmos w=20u l=1u ng=2
XMF3A P P SP1 VSS sg13_hv_nmos w=0.3u l=10u
XMF3B SP1 P SP2 VSS sg13_hv_nmos w=0.3u l=10u
XMF3C SP2 P S VSS sg13_hv_nmos w=0.3u l=10u
XMFS S NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3
XMFL VRL PB VDD VDD sg13_hv_pmos w=2u l=4u
XMFP P PB VDD VDD sg13_hv_pmos w=2u l=4u

* replica of the upper clamp, P = VR + 0.2 V
XMRU GU GU P VDD sg13_hv_pmos w=2u l=1u
XMRS GU NB VSS VSS sg13_hv_nmos w=0.75u l=6u

* park
XMP1 VR PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP2 VRL PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP3 P PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP4 GU PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* wiring
CWVR VR VSS 10f
.ends
