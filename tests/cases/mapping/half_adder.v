// ---------------------------------------------------------------------------
// half_adder.v  Mapped XOR2 uses with the half adder's COUT open
// ---------------------------------------------------------------------------

module parity3(a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire _0_;
  sky130_fd_sc_hd__ha_2 _1_ (
    .A(a),
    .B(b),
    .COUT(),
    .SUM(_0_)
  );
  sky130_fd_sc_hd__ha_2 _2_ (
    .A(_0_),
    .B(c),
    .SUM(y)
  );
endmodule
