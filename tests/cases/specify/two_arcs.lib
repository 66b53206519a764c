library (two_arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (duo) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01, 0.05"); values ("1.1, 1.2, 1.3", "2.1, 2.2, 2.3"); }
        cell_fall (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01, 0.05"); values ("3.1, 3.2, 3.3", "4.1, 4.2, 4.3"); }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01, 0.05"); values ("5.1, 5.2, 5.3", "6.1, 6.2, 6.3"); }
        cell_fall (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01, 0.05"); values ("7.1, 7.2, 7.3", "8.1, 8.2, 8.3"); }
      }
    }
  }
}
