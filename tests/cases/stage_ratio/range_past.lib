/* the tile's enable pin given in a state below the top of its range */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a_tile4) {
    pin (EN) {
      direction : input;
      capacitance : 15.8;
      rise_capacitance_range (14.0, 20.1);
    }
  }
}
