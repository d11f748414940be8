* baomedi_rank
.subckt baomedi_rank VDD VSS V1 V2 V3 VR VRL GU P NB PB PD PD_B

* rank pairs
XMA1 VDD V1 T1 VSS sg13_hv_nmos w=4u l=1u $ L=1u keeps DIBL from pulling the median pair off VR
XMB1 VR VR T1 VSS sg13_hv_nmos w=4u l=1u $ small, VR carries 50 fF or less
XMT1 T1 NB VSS VSS sg13_hv_nmos w=6u l=6u ng=4 $ I_SS, four nmos units, 0.5 uA, so the VR pole keeps its ratio to the raised f_u
XMA2 VDD V2 T2 VSS sg13_hv_nmos w=4u l=1u
XMB2 VR VR T2 VSS sg13_hv_nmos w=4u l=1u
XMT2 T2 NB VSS VSS sg13_hv_nmos w=6u l=6u ng=4
XMA3 VDD V3 T3 VSS sg13_hv_nmos w=4u l=1u
XMB3 VR VR T3 VSS sg13_hv_nmos w=4u l=1u
XMT3 T3 NB VSS VSS sg13_hv_nmos w=6u l=6u ng=4

* I_SUM, three matched units of I_SS/2
XMU1 VR PB VDD VDD sg13_hv_pmos w=4u l=4u $ two pmos units, 0.25 uA
XMU2 VR PB VDD VDD sg13_hv_pmos w=4u l=4u
XMU3 VR PB VDD VDD sg13_hv_pmos w=4u l=4u

* clamp references, follower from VR with diodes on its source; the geometries are chosen so that P - VR
* rises and VR - VRL falls with the level by about what the median output gains on VR (11 mV over the range),
* so that each clamp's leakage at the median changes 1.2 to 1.7 times over the range at any corner (2.6 to
* 2.7 times over the range and the five corners, mostly ss against ff at 85 C)
XMF1 VDD VR S VSS sg13_hv_nmos w=0.45u l=1u $ dense, 0.19 uA; L=1u like XMF2, so their body effects track as S moves
XMF2 VRL VRL S VSS sg13_hv_nmos w=36u l=1u ng=4 $ weak inversion at 62 nA: VRL about 5 n U_T below VR
XMF3 P P S VSS sg13_hv_nmos w=1.2u l=4u ng=2 $ longer than XMF1, so P - VR rises about 13 mV over the range
XMFS S NB VSS VSS sg13_hv_nmos w=4.5u l=6u ng=3 $ three nmos units take all three branches
XMFL VRL PB VDD VDD sg13_hv_pmos w=1u l=4u $ half a pmos unit, 62 nA, for XMF2's low density
XMFP P PB VDD VDD sg13_hv_pmos w=3u l=4u $ 1.5 pmos units, shared with the replica: about 0.12 uA net to charge P and its well

* replica of the upper clamp
XMRU GU GU P P sg13_hv_pmos w=36u l=1u ng=6 $ 120 times XMCU, in the clamps' n-well on P: the upper clamp's leakage at the median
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
