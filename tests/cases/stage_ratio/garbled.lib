/* a Liberty cut off inside its pin group */
library (stage_ratio_case) {
  capacitive_load_unit (1, ff);
  cell (chox_and4a_tile4) {
    pin (EN) {
      direction : input;
      capacitance : 20.0
