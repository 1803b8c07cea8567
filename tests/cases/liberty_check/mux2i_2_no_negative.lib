/* ---------------------------------------------------------------------------
 * mux2i_2_no_negative.lib  S to Y without its negative_unate group
 * --------------------------------------------------------------------------- */

library (check_case) {
  cell (sky130_fd_sc_hd__mux2i_2) {
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (S) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
