/* ---------------------------------------------------------------------------
 * unknown_cell.lib  A cell outside the catalogue
 * --------------------------------------------------------------------------- */

library (check_case) {
  cell (sky130_fd_sc_hd__xor2_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
