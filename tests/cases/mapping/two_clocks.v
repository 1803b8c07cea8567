// ---------------------------------------------------------------------------
// two_clocks.v  Mapped registers on two clock ports
// ---------------------------------------------------------------------------

module pair(clock, strobe, reset_n, d, q);
  input clock;
  input strobe;
  input reset_n;
  input [1:0] d;
  output [1:0] q;
  sky130_fd_sc_hd__dfrtp_1 _0_ (
    .CLK(clock),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(strobe),
    .D(d[1]),
    .Q(q[1]),
    .RESET_B(1'b1)
  );
endmodule
