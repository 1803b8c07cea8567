// ---------------------------------------------------------------------------
// cmp4.v  Four-bit magnitude comparator with parity
// ---------------------------------------------------------------------------

module cmp4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       gt,
    output wire       eq,
    output wire       lt,
    output wire       parity
);

    assign gt     = a > b;
    assign eq     = a == b;
    assign lt     = a < b;
    assign parity = ^{a, b};

endmodule
