* two blocks in a row, as a top level names them
.subckt baomedi VDD VSS IN OUT
XA VDD VSS IN MID block_a
XB VDD VSS MID OUT block_b
.ends
