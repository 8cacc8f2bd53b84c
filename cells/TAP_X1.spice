* TAP_X1: ties the nwell to VDD and the substrate to VSS
.subckt TAP_X1 VDD VSS
.ends TAP_X1
