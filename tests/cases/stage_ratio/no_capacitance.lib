/* the tile's enable pin without a capacitance */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a_tile4) {
    pin (EN) {
      direction : input;
      rise_capacitance_range (14.0, 20.0);
    }
  }
}
