// safebody__inv_1
// Written by safebody.characterise: function table, and specify delays from the tt_027C Liberty at 8 ns and 14 fF; do not edit.
`timescale 1ns / 1ps
`celldefine
module safebody__inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VDD,
    inout  VSS
`endif
);
    assign Y = (~A);
    specify
        (A => Y) = (8.1391, 15.6001);
    endspecify
endmodule
`endcelldefine
