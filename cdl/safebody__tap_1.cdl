* safebody__tap_1
* Written by safebody.views.cdl from the cell's topology and layout; do not edit.
.SUBCKT safebody__tap_1 VDD VSS
.ENDS safebody__tap_1
