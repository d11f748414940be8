* the two blocks extracted together, with 4 fF of wire on MID and 1.5 fF on OUT between them
.subckt baomedi VDD VSS IN OUT
X0 MID IN VSS VSS sg13_hv_nmos w=1u l=1u
X1 OUT MID VSS VSS sg13_hv_nmos w=1u l=1u
C0 MID VSS 2f
C1 IN MID 1f
C2 MID VSS 3f
C3 MID VSS 4f
C4 OUT VSS 2f
.ends
