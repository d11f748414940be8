* block_b, extracted alone
.subckt block_b VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos w=1u l=1u
C0 A VSS 3f
C1 Y VSS 0.5f
.ends
