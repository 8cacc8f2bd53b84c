* BUF_X2: X = A
.subckt BUF_X2 A X VDD VSS
XMN1 MID A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XMN2A X MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN2B X MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP2A X MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XMP2B X MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
.ends BUF_X2
