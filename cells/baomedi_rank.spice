* baomedi_rank
.subckt baomedi_rank VDD VSS V1 V2 V3 VR VRL GU P NB PB PD PD_B

* rank pairs
XMA1 VDD V1 T1 VSS sg13_hv_nmos w=4u l=1u $ L=1u keeps DIBL from pulling the median pair off VR
XMB1 VR VR T1 VSS sg13_hv_nmos w=4u l=1u $ small, VR carries 50 fF or less
XMT1 T1 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3 $ I_SS, three nmos units, 0.375 uA
XMA2 VDD V2 T2 VSS sg13_hv_nmos w=4u l=1u
XMB2 VR VR T2 VSS sg13_hv_nmos w=4u l=1u
XMT2 T2 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3
XMA3 VDD V3 T3 VSS sg13_hv_nmos w=4u l=1u
XMB3 VR VR T3 VSS sg13_hv_nmos w=4u l=1u
XMT3 T3 NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3

* I_SUM, three matched units of I_SS/2
XMU1 VR PB VDD VDD sg13_hv_pmos w=3u l=4u $ 1.5 pmos units, 0.1875 uA
XMU2 VR PB VDD VDD sg13_hv_pmos w=3u l=4u
XMU3 VR PB VDD VDD sg13_hv_pmos w=3u l=4u

* clamp references, follower from VR with diodes on its source
XMF1 VDD VR S VSS sg13_hv_nmos w=1u l=10u $ dense, 0.19 uA
XMF2 VRL VRL S VSS sg13_hv_nmos w=12u l=1u ng=2 $ weak inversion, VRL sits 0.24 V to 0.29 V below VR
XMF3 P P S VSS sg13_hv_nmos w=0.33u l=10u $ density of XMF1 on the same source, so P stays within 40 mV above VR at every level
XMFS S NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3 $ three nmos units take all three branches
XMFL VRL PB VDD VDD sg13_hv_pmos w=2u l=4u $ one pmos unit
XMFP P PB VDD VDD sg13_hv_pmos w=2u l=4u $ one pmos unit, shared with the replica

* replica of the upper clamp
XMRU GU GU P P sg13_hv_pmos w=48u l=1u ng=8 $ 160 times XMCU, in the clamps' n-well on P
XMRS GU NB VSS VSS sg13_hv_nmos w=0.75u l=6u $ half an nmos unit sets the replica's 62 nA

* park
XMP1 VR PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ rail-driven gates, 3.3 V lengths
XMP2 VRL PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP3 P PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP4 GU PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP5 T1 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP6 T2 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP7 T3 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP8 S PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
.ends
