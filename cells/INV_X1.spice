* INV_X1: Y = !A
.subckt INV_X1 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
.ends INV_X1
