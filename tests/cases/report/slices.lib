library (report_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("1, 10");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("1, 10");
  }
  cell (chox_and4a) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.4, 0.5", "0.45, 0.58");
        }
        cell_fall (delay_2x2) {
          values ("0.42, 0.52", "0.46, 0.57");
        }
      }
      timing () {
        related_pin : "D";
        cell_rise (delay_2x2) {
          values ("0.3, 0.4", "0.35, 0.49");
        }
        cell_fall (delay_2x2) {
          values ("0.32, 0.42", "0.36, 0.47");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 100");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 180");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 50");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 90");
        }
      }
    }
  }
  cell (chox_and4b) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.41, 0.53", "0.44, 0.56");
        }
        cell_fall (delay_2x2) {
          values ("0.43, 0.51", "0.47, 0.55");
        }
      }
      timing () {
        related_pin : "D";
        cell_rise (delay_2x2) {
          values ("0.33, 0.44", "0.37, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.4", "0.34, 0.45");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 120");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 200");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 60");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 100");
        }
      }
    }
  }
  cell (chox_and4c) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.5, 0.6", "0.55, 0.68");
        }
        cell_fall (delay_2x2) {
          values ("0.42, 0.52", "0.46, 0.57");
        }
      }
      timing () {
        related_pin : "D";
        cell_rise (delay_2x2) {
          values ("0.4, 0.5", "0.45, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.32, 0.42", "0.36, 0.47");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 80");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 160");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 40");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 80");
        }
      }
    }
  }
  cell (chox_and4d) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.4, 0.5", "0.45, 0.58");
        }
        cell_fall (delay_2x2) {
          values ("0.42, 0.52", "0.46, 0.57");
        }
      }
      timing () {
        related_pin : "D";
        cell_rise (delay_2x2) {
          values ("0.3, 0.4", "0.35, 0.49");
        }
        cell_fall (delay_2x2) {
          values ("0.32, 0.42", "0.36, 0.47");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 100");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 260");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 50");
        }
        fall_power (energy_2x2) {
          values ("4, 5", "6, 130");
        }
      }
    }
  }
}
