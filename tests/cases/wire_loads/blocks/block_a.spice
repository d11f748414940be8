* block_a, extracted alone
.subckt block_a VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos w=1u l=1u
C0 Y VSS 2f
C1 A Y 1e-15
.ends
