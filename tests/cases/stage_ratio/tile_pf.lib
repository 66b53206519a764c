/* the same pin in a library whose capacitance unit is the picofarad */
library (stage_ratio_case) {
  capacitive_load_unit (1, pf);
  cell (chox_and4a_tile4) {
    pin (EN) {
      direction : input;
      capacitance : 0.02;
      rise_capacitance_range (0.014, 0.02);
    }
  }
}
