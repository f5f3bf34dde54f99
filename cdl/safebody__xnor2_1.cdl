* safebody__xnor2_1
* Written by safebody.views.cdl from the cell's topology and layout; do not edit.
.SUBCKT safebody__xnor2_1 A B Y VDD VSS
XMN1 AN A VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.2226 AS=0.1617 PD=1.9 PS=1.19
XMP1 AN A VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.4452 AS=0.3234 PD=2.74 PS=1.61
XMN2 BN B VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.2226 AS=0.2226 PD=1.9 PS=1.9
XMP2 BN B VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.4452 AS=0.4452 PD=2.74 PS=2.74
XMN3 YN A N1 VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1617 AS=0.1617 PD=1.19 PS=1.19
XMN4 N1 B VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1617 AS=0.1617 PD=1.19 PS=1.19
XMN5 YN AN N2 VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.1617 AS=0.2226 PD=1.19 PS=1.9
XMN6 N2 BN VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.2226 AS=0.1617 PD=1.9 PS=1.19
XMP3 YN A N3 VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.3234 AS=0.3234 PD=1.61 PS=1.61
XMP4 YN B N3 VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.3234 AS=0.3234 PD=1.61 PS=1.61
XMP5 N3 AN VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.3234 AS=0.4452 PD=1.61 PS=2.74
XMP6 N3 BN VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.3234 AS=0.4452 PD=1.61 PS=2.74
XMN7 Y YN VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.2226 AS=0.1617 PD=1.9 PS=1.19
XMP7 Y YN VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.4452 AS=0.3234 PD=2.74 PS=1.61
XMBP1 VB YN VDD VB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.2226 AS=0.2226 PD=1.9 PS=1.9
XMBN1 VB YN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.2373 AS=0.2373 PD=1.97 PS=1.97
.ENDS safebody__xnor2_1
