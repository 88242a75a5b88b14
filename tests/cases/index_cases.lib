library (index_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44");
  }
  lu_table_template (swapped_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.72, 1.44");
    index_2 ("5, 10");
  }
  cell (SHARED) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ("1, 2", "3, 4");
        }
        cell_fall (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (SKEWED) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ("1, 2", "3, 4");
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.72, 2.88");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (SWAPPED) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (swapped_2x2) {
          index_1 ("0.72, 1.44");
          index_2 ("5, 10");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (NORISE) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
