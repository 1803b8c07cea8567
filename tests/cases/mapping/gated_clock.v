// ---------------------------------------------------------------------------
// gated_clock.v  Mapped register on a clock made by a gate
// ---------------------------------------------------------------------------

module pair(clock, enable, d, q);
  input clock;
  input enable;
  input d;
  output q;
  wire gated;
  sky130_fd_sc_hd__nor3_4 _0_ (
    .A(clock),
    .B(enable),
    .C(1'b0),
    .Y(gated)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(gated),
    .D(d),
    .Q(q),
    .RESET_B(1'b1)
  );
endmodule
