// ---------------------------------------------------------------------------
// top.v  One a21boi_1 for the OpenSTA delay check
// ---------------------------------------------------------------------------

module top (a1, a2, b1_n, y);
  input  a1, a2, b1_n;
  output y;

  sky130_fd_sc_hd__a21boi_1 u1 (.A1(a1), .A2(a2), .B1_N(b1_n), .Y(y));
endmodule
