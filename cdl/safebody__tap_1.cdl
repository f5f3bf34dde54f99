* safebody__tap_1
* Written by safebody.views.cdl from the cell's topology; do not edit.
.SUBCKT safebody__tap_1 VDD VSS
.ENDS safebody__tap_1
