* safebody__inv_1
* Written by safebody.views.cdl from the cell's topology and layout; do not edit.
.SUBCKT safebody__inv_1 A Y VDD VSS
XMN Y A VSS VB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.2226 AS=0.2226 PD=1.9 PS=1.9
XMP Y A VDD VB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.4452 AS=0.4452 PD=2.74 PS=2.74
XMBP VB A VDD VB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 AD=0.2226 AS=0.2226 PD=1.9 PS=1.9
XMBN VB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.2373 AS=0.2373 PD=1.97 PS=1.97
.ENDS safebody__inv_1
