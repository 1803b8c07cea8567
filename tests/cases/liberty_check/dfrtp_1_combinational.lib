/* ---------------------------------------------------------------------------
 * dfrtp_1_combinational.lib  Flip-flop with a stray combinational D to Q group
 * --------------------------------------------------------------------------- */

library (check_case) {
  cell (sky130_fd_sc_hd__dfrtp_1) {
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (RESET_B) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
