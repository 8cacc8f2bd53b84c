* DFF_SPLIT: Q = D at CLK rise
.subckt DFF_SPLIT CLK D Q VDD VSS
* CLOCK INVERTERS
XMN1 CKN CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP1 CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 CKP CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP2 CKP CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* MASTER, WRITTEN WHILE CLK IS LOW
XMN3 NI D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN4 M CKN NI VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP3 PI D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 M CKP PI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 M CKP NM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN6 NM MB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP5 M CKN PM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP6 PM MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN7 MB M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP7 MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.785 l=0.15
* SLAVE, OPEN WHILE CLK IS HIGH
XMN8 MB CKP S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP8 MB CKN S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN10 S SB NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN9 NS CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP10 S SB PS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP9 PS CKP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN11 SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP11 SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.785 l=0.15
* OUTPUT
XMN12 Q SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP12 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.785 l=0.15
.ends DFF_SPLIT
