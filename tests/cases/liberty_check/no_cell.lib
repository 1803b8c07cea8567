/* ---------------------------------------------------------------------------
 * no_cell.lib  A library group that holds no cell
 * --------------------------------------------------------------------------- */

library (check_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
}
