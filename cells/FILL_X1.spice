* FILL_X1: rails and wells only
.subckt FILL_X1 VDD VSS
.ends FILL_X1
