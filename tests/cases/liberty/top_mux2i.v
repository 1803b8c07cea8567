// ---------------------------------------------------------------------------
// top_mux2i.v  One mux2i_2 for the OpenSTA non-unate delay check
// ---------------------------------------------------------------------------

module top_mux2i (a0, a1, s, y);
  input  a0, a1, s;
  output y;

  sky130_fd_sc_hd__mux2i_2 u1 (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
