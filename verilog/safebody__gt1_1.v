// safebody__gt1_1
// Written by safebody.characterise: function table, and specify delays from the tt_027C Liberty at 8 ns and 14 fF; do not edit.
`timescale 1ns / 1ps
`celldefine
module safebody__gt1_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y = (A & ~B);
    specify
        if (!B) (A => Y) = (203.4782, 115.2782);
        if (A) (B => Y) = (217.4013, 128.0873);
    endspecify
endmodule
`endcelldefine
