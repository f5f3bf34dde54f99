* safebody__inv_1
* Written by safebody.views.cdl from the cell's topology; do not edit.
.SUBCKT safebody__inv_1 A Y VDD VSS
XMN Y A VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.126 AS=0.126 PD=1.44 PS=1.44
XMP Y A VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.252 AS=0.252 PD=2.28 PS=2.28
XMBP VB A VDD VB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.126 AS=0.126 PD=1.44 PS=1.44
XMBN VB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1407 AS=0.1407 PD=1.51 PS=1.51
.ENDS safebody__inv_1
