// ---------------------------------------------------------------------------
// techmap_gates.v  Yosys internal gates onto tied library cells
// ---------------------------------------------------------------------------

// The cell names come in as defines (techmap -D EGRET_NAND2=...), so the
// same map places fresh cells or their aged twins. Each module is read only
// when its define is given, so a map without XOR2 or MUX2 uses still parses.

// NAND2 on a21boi, B1_N tied high
`ifdef EGRET_NAND2
module \$_NAND_ (input A, input B, output Y);
    `EGRET_NAND2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1_N(1'b1), .Y(Y));
endmodule
`endif

// NOR2 on nor3, C tied low
`ifdef EGRET_NOR2
module \$_NOR_ (input A, input B, output Y);
    `EGRET_NOR2 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b0), .Y(Y));
endmodule
`endif

// NOT on nor3, B and C tied low
`ifdef EGRET_NOT
module \$_NOT_ (input A, output Y);
    `EGRET_NOT _TECHMAP_REPLACE_ (.A(A), .B(1'b0), .C(1'b0), .Y(Y));
endmodule
`endif

// XOR2 on the half adder's SUM, COUT left open
`ifdef EGRET_XOR2
module \$_XOR_ (input A, input B, output Y);
    `EGRET_XOR2 _TECHMAP_REPLACE_ (.A(A), .B(B), .SUM(Y));
endmodule
`endif

// MUX2 on the inverting mux and a NOT ($_MUX_ gives B when S is high)
`ifdef EGRET_MUX2
module \$_MUX_ (input A, input B, input S, output Y);
    wire inverted;
    `EGRET_MUX2 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(inverted));
    `EGRET_NOT restore (.A(inverted), .B(1'b0), .C(1'b0), .Y(Y));
endmodule
`endif
