* baomedi_preamp
.subckt baomedi_preamp VDD VSS INP INN OUT VRL GU P NB NBF NCAS PB PCAS PD PD_B T

* tail
XMT T PB VDD VDD sg13_hv_pmos w=4u l=4u ng=2 $ two pmos units, 0.25 uA

* input pair, n-well on the tail
XM1 F1 INP T T sg13_hv_pmos w=20u l=1u ng=2 $ 20 um2 for 1 mV sigma, weak inversion for gm1 near 3 uS
XM2 F2 INN T T sg13_hv_pmos w=20u l=1u ng=2

* folding sinks, 0.375 uA, 1.5 times the tail
XMS1A F1 NBF S1 VSS sg13_hv_nmos w=2u l=10u $ w/l 0.1 over 40 um2 keeps them in strong inversion
XMS1B S1 NBF VSS VSS sg13_hv_nmos w=2u l=10u $ second segment, the kit's model stops at L=10u
XMS2A F2 NBF S2 VSS sg13_hv_nmos w=2u l=10u
XMS2B S2 NBF VSS VSS sg13_hv_nmos w=2u l=10u

* nmos cascodes
XMC1 D1 NCAS F1 VSS sg13_hv_nmos w=5u l=1u $ wide for a folding-node pole far above f_u
XMC2 OUT NCAS F2 VSS sg13_hv_nmos w=5u l=1u

* pmos cascoded mirror
XML1 E1 D1 VDD VDD sg13_hv_pmos w=10u l=2u ng=2 $ 20 um2 for matching, weak inversion, and little gate for its pole
XML2 E2 D1 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XMK1 D1 PCAS E1 VDD sg13_hv_pmos w=10u l=1u
XMK2 OUT PCAS E2 VDD sg13_hv_pmos w=10u l=1u

* output clamps
XCU VDD VSS OUT GU P baomedi_upper_clamp
XCL VDD VSS OUT VRL NB PD PD_B baomedi_lower_clamp

* park
XMP1 OUT PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ rail-driven gates, 3.3 V lengths
XMP3 D1 PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP4 T PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ the pair then holds F1 and F2 at T
XMP5 E1 PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP6 E2 PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMP7 S1 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XMP8 S2 PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
.ends

* upper clamp, its replica sits on GU in the rank stage
.subckt baomedi_upper_clamp VDD VSS OUT GU P
XMCU VSS GU OUT P sg13_hv_pmos w=0.3u l=1u $ a 120th of the replica; n-well on P, so the body bias does not push GU into the sink at low levels
.ends

* lower clamp, a pair 8:1 against VRL, about 5 n U_T below VR
.subckt baomedi_lower_clamp VDD VSS OUT VRL NB PD PD_B
XMLA VDD OUT CT VSS sg13_hv_nmos w=8u l=1u ng=8 $ eight fingers of XMLB's: the 8:1 ratio is n U_T ln 8 of the clamp's distance, which scales with temperature
XMLB CD VRL CT VSS sg13_hv_nmos w=1u l=1u $ one finger of XMLA's shape
XMLT CT NB VSS VSS sg13_hv_nmos w=1.5u l=6u $ one nmos unit, 0.125 uA, so CD falls fast and the mirror needs only three copies
XMLD CD CD VDD VDD sg13_hv_pmos w=1u l=2u
XMLM1 OUT CD VDD VDD sg13_hv_pmos w=1u l=2u $ three copies give 0.375 uA against the 0.25 uA a saturated output sinks
XMLM2 OUT CD VDD VDD sg13_hv_pmos w=1u l=2u
XMLM3 OUT CD VDD VDD sg13_hv_pmos w=1u l=2u
XMP2 CD PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ rail-driven gates, 3.3 V lengths
XMP9 CT PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u
.ends
