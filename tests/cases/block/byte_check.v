// ==============================================================================
// byte_check.v    Parity and tag match of a received byte
// ==============================================================================

// parity_error is high when data and check hold an odd number of ones, match
// is high when tag equals key, and accept is match without parity_error. An
// xnor2 output carries its pair's parity inverted, and the next level's cell
// is chosen to cancel it. Each tag pair forms one bit's equality with xnor2
// and the other's inequality with xor2, so gt1 joins them with no inverter.

`timescale 1ns / 1ps
module safebody_byte_check (
    input  [7:0] data,
    input        check,
    input  [5:0] tag,
    input  [5:0] key,
    output       parity_error,
    output       match,
    output       accept
);

    wire parity01;
    wire parity23_not;
    wire parity45;
    wire parity67_not;
    wire parity03_not;
    wire parity47;
    wire parity07;

    wire tag0_equal;
    wire tag1_unequal;
    wire tag2_equal;
    wire tag3_unequal;
    wire tag4_equal;
    wire tag5_unequal;
    wire match01;
    wire match23;
    wire match45;
    wire match23_not;
    wire match45_not;
    wire match03;

    // Parity
    safebody__xor2_1  parity01_xor     (.A(data[0]),      .B(data[1]),      .Y(parity01));
    safebody__xnor2_1 parity23_xnor    (.A(data[2]),      .B(data[3]),      .Y(parity23_not));
    safebody__xor2_1  parity45_xor     (.A(data[4]),      .B(data[5]),      .Y(parity45));
    safebody__xnor2_1 parity67_xnor    (.A(data[6]),      .B(data[7]),      .Y(parity67_not));
    safebody__xor2_1  parity03_xor     (.A(parity01),     .B(parity23_not), .Y(parity03_not));
    safebody__xnor2_1 parity47_xnor    (.A(parity45),     .B(parity67_not), .Y(parity47));
    safebody__xnor2_1 parity07_xnor    (.A(parity03_not), .B(parity47),     .Y(parity07));
    safebody__xor2_1  parity_check_xor (.A(parity07),     .B(check),        .Y(parity_error));

    // Tag match
    safebody__xnor2_1 tag0_xnor        (.A(tag[0]),       .B(key[0]),       .Y(tag0_equal));
    safebody__xor2_1  tag1_xor         (.A(tag[1]),       .B(key[1]),       .Y(tag1_unequal));
    safebody__xnor2_1 tag2_xnor        (.A(tag[2]),       .B(key[2]),       .Y(tag2_equal));
    safebody__xor2_1  tag3_xor         (.A(tag[3]),       .B(key[3]),       .Y(tag3_unequal));
    safebody__xnor2_1 tag4_xnor        (.A(tag[4]),       .B(key[4]),       .Y(tag4_equal));
    safebody__xor2_1  tag5_xor         (.A(tag[5]),       .B(key[5]),       .Y(tag5_unequal));
    safebody__gt1_1   match01_and      (.A(tag0_equal),   .B(tag1_unequal), .Y(match01));
    safebody__gt1_1   match23_and      (.A(tag2_equal),   .B(tag3_unequal), .Y(match23));
    safebody__gt1_1   match45_and      (.A(tag4_equal),   .B(tag5_unequal), .Y(match45));
    safebody__inv_1   match23_inv      (.A(match23),      .Y(match23_not));
    safebody__inv_1   match45_inv      (.A(match45),      .Y(match45_not));
    safebody__gt1_1   match03_and      (.A(match01),      .B(match23_not),  .Y(match03));
    safebody__gt1_1   match_and        (.A(match03),      .B(match45_not),  .Y(match));

    // Accept
    safebody__gt1_1   accept_and       (.A(match),        .B(parity_error), .Y(accept));

endmodule
