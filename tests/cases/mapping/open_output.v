// ---------------------------------------------------------------------------
// open_output.v  Mapped cmp4 shape with the parity output undriven
// ---------------------------------------------------------------------------

module cmp4(a, b, gt, eq, lt, parity);
  input [3:0] a;
  input [3:0] b;
  output gt;
  output eq;
  output lt;
  output parity;
  sky130_fd_sc_hd__a21boi_1 _000_ (
    .A1(a[1]),
    .A2(b[1]),
    .B1_N(1'b1),
    .Y(eq)
  );
  sky130_fd_sc_hd__nor3_4 _001_ (
    .A(a[0]),
    .B(b[0]),
    .C(1'b0),
    .Y(gt)
  );
  sky130_fd_sc_hd__nor3_4 _002_ (
    .A(a[2]),
    .B(b[2]),
    .C(1'b0),
    .Y(lt)
  );
endmodule
