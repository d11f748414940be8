* rules_misnamed
.subckt rules_other VDD VSS
RLOAD VDD VSS 1meg
.ends
