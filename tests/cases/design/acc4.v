// ---------------------------------------------------------------------------
// acc4.v  Four-bit accumulator with operand select and compare
// ---------------------------------------------------------------------------

module acc4 (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       select,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] total,
    output reg        above
);

    reg [3:0] operand;

    // operand register, no reset
    always @(posedge clock)
        operand <= select ? a : b;

    // accumulator and compare flag
    always @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            total <= 4'd0;
            above <= 1'b0;
        end else begin
            total <= total + operand;
            above <= total > operand;
        end

endmodule
