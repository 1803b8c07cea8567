// ---------------------------------------------------------------------------
// register.v  Registered comparator bit for a map without flip-flop uses
// ---------------------------------------------------------------------------

module register (
    input  wire       clock,
    input  wire [1:0] a,
    input  wire [1:0] b,
    output reg        gt
);

    always @(posedge clock)
        gt <= a > b;

endmodule
