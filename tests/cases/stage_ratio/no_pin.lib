/* the tile without its enable pin */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a_tile4) {
    pin (A0) {
      direction : input;
      capacitance : 4.0;
    }
  }
}
