/* the slice alone, without the tile */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a) {
    pin (D) {
      direction : input;
      capacitance : 5.0;
    }
  }
}
