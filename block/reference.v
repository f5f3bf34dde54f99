// ==============================================================================
// reference.v    Behavioural 16-bit comparator for the equivalence proof
// ==============================================================================

module safebody_comparator16_reference (
    input  [15:0] a,
    input  [15:0] b,
    output        eq,
    output        gt
);
    assign eq = a == b;
    assign gt = a > b;
endmodule
