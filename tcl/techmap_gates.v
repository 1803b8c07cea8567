// ---------------------------------------------------------------------------
// techmap_gates.v  Yosys internal gates onto tied library cells
// ---------------------------------------------------------------------------

// The cell names come in as defines (techmap -D EGRET_NAND2=...), so the
// same map places fresh cells or their aged twins.

// NAND2 on a21boi, B1_N tied high
module \$_NAND_ (input A, input B, output Y);
    `EGRET_NAND2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1_N(1'b1), .Y(Y));
endmodule

// NOR2 on nor3, C tied low
module \$_NOR_ (input A, input B, output Y);
    `EGRET_NOR2 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b0), .Y(Y));
endmodule

// NOT on nor3, B and C tied low
module \$_NOT_ (input A, output Y);
    `EGRET_NOT _TECHMAP_REPLACE_ (.A(A), .B(1'b0), .C(1'b0), .Y(Y));
endmodule
