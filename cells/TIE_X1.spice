* TIE_X1: HI = 1, LO = 0
.subckt TIE_X1 HI LO VDD VSS
XMN LO HI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP HI LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends TIE_X1
