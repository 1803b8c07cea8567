// ---------------------------------------------------------------------------
// foreign_cell.v  Mapped cmp4 shape with a kit cell outside the libraries
// ---------------------------------------------------------------------------

module cmp4(a, b, gt, eq, lt, parity);
  input [3:0] a;
  input [3:0] b;
  output gt;
  output eq;
  output lt;
  output parity;
  wire _000_;
  sky130_fd_sc_hd__nor3_4 _001_ (
    .A(a[0]),
    .B(1'b0),
    .C(1'b0),
    .Y(_000_)
  );
  sky130_fd_sc_hd__nand2_1 _002_ (
    .A(_000_),
    .B(b[0]),
    .Y(gt)
  );
  sky130_fd_sc_hd__a21boi_1 _003_ (
    .A1(a[1]),
    .A2(b[1]),
    .B1_N(1'b1),
    .Y(eq)
  );
  assign lt = gt;
  assign parity = eq;
endmodule
