// safebody__xor2_1
// Written by safebody.characterise: function table, and specify delays from the tt_027C Liberty at 8 ns and 14 fF; do not edit.
`timescale 1ns / 1ps
`celldefine
module safebody__xor2_1 (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y = (~A & B) | (A & ~B);
    specify
        if (!B) (A => Y) = (222.2619, 207.1971);
        if (B) (A => Y) = (276.5939, 257.8684);
        if (!A) (B => Y) = (277.1759, 258.5698);
        if (A) (B => Y) = (238.9898, 234.0770);
    endspecify
endmodule
`endcelldefine
