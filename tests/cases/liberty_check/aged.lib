/* ---------------------------------------------------------------------------
 * aged.lib  A good bin, B1_N group without timing_type, and a bad bin code
 * --------------------------------------------------------------------------- */

library (check_case) {
  cell (sky130_fd_sc_hd__a21boi_1_b336) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1_N) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A1&B1_N) | (!A2&B1_N)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B1_N";
        timing_sense : positive_unate;
      }
    }
  }
  cell (sky130_fd_sc_hd__a21boi_1_b33) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1_N) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A1&B1_N) | (!A2&B1_N)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B1_N";
        timing_sense : positive_unate;
      }
    }
  }
}
