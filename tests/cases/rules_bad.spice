* rule cases
.subckt rules_bad VDD VSS EN PD PD_B IN

XSHORTN A PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XSHORTP B PD_B VDD VDD sg13_hv_pmos w=1u
+ l=0.45u
XLOWER C pd VDD VDD sg13_hv_pmos w=1u l=400n
XNOLENGTH D EN VSS VSS sg13_hv_nmos w=1u
XEDGEN E EN VSS VSS sg13_hv_nmos w=1u l=600n
XEDGEP F PD VDD VDD sg13_hv_pmos w=1u l=0.5u
XSIGNAL G IN VSS VSS sg13_hv_nmos w=1u l=0.13u
XCOMMENT H PD VSS VSS sg13_hv_nmos w=1u l=0.5u $ short park switch, 3.3 V on the gate
XMULTI H EN VSS VSS sg13_hv_nmos w=1u l=1u m=2
CMULTI H VSS 10f M=2
VIDEAL J VSS 1.2
BIDEAL K VSS v=v(J)
GIDEAL K VSS J VSS 1m
CWA A VSS 1f
.ends

VTOP VDD 0 3.3
ITOP VDD IN 1u
