/* chox_and4a_tile4 with only the EN pin, in the form of the committed Liberty */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a_tile4) {
    pin (EN) {
      direction : input;
      capacitance : 20.0;
      rise_capacitance : 20.0;
      fall_capacitance : 19.9;
      rise_capacitance_range (14.0, 20.0);
      fall_capacitance_range (14.5, 19.9);
    }
  }
}
