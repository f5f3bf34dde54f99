// safebody__xnor2_1
// Written by safebody.views.verilog from the cell's function table; do not edit.
`timescale 1ns / 1ps
`celldefine
module safebody__xnor2_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y = (~A & ~B) | (A & B);
endmodule
`endcelldefine
