// safebody__tap_1
// Written by safebody.views.verilog from the cell's function table; do not edit.
`timescale 1ns / 1ps
`celldefine
module safebody__tap_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS
`endif
);
endmodule
`endcelldefine
