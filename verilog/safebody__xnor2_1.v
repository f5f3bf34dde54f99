// safebody__xnor2_1
// Written by safebody.characterise: function table, and specify delays from the tt_027C Liberty at 8 ns and 14 fF; do not edit.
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
    specify
        if (!B) (A => Y) = (276.1792, 260.3749);
        if (B) (A => Y) = (221.9541, 205.8116);
        if (!A) (B => Y) = (299.3663, 281.9441);
        if (A) (B => Y) = (229.8328, 212.9574);
    endspecify
endmodule
`endcelldefine
