* RETDFF2P_X1: Q = D at CLK rise, kept in a balloon latch on VDDB from SAVE to RESTORE
.subckt RETDFF2P_X1 CLK D Q SAVE RESTORE VDD VSS VDDB
* CLOCK INVERTERS
XMN1 CKN CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP1 CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 CKP CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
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
XMN11 SB S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP11 SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.785 l=0.15
* SLAVE KEEPER, OFF WHILE CLK OR RESTORE IS HIGH
XMN9 S CKN NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN13 NS RN NK VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN10 NK SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP9 S CKP PS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP13 PS RESTORE PK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP10 PK SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT
XMN12 Q SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP12 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.785 l=0.15
* RESTORE STAGE ON VDD, DRIVING S FROM BAL_N WHILE RESTORE IS HIGH
XMN16 RN RESTORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP16 RN RESTORE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN14 S BAL_N NR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN15 NR RESTORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP14 S BAL_N PR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP15 PR RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* WRITE STAGE ON VDDB, PULLING ONE BALLOON NODE LOW WHILE SAVE IS HIGH
* The SAVE devices sit next to the balloon, so that S and SB moving on every
* clock edge couple into BAL and BAL_N through no more than an off gate.
XMNW2 BAL_N SAVE WN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNW1 WN1 S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNW4 BAL SAVE WN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNW3 WN2 SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* BALLOON LATCH ON VDDB
XMPB1 BAL_N BAL VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB1 BAL_N BAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 BAL BAL_N VDDB VDDB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB2 BAL BAL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends RETDFF2P_X1
