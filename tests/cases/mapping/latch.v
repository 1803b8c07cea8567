// ---------------------------------------------------------------------------
// latch.v  Transparent latch, which no use places
// ---------------------------------------------------------------------------

module latch (
    input  wire enable,
    input  wire d,
    output reg  q
);

    always @*
        if (enable)
            q = d;

endmodule
