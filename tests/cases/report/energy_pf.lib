library (report_case_pf) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.01");
  }
  cell (chox_and4a) {
    pin (X) {
      direction : output;
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ("0.001, 0.002", "0.003, 0.05");
        }
        fall_power (energy_2x2) {
          values ("0.004, 0.005", "0.006, 0.09");
        }
      }
    }
  }
}
