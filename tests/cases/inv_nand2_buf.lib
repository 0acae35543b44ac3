/* Made-up tables for the mapping tests, not from any simulation. ABC needs the buffer. */
library (inv_nand2_buf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.0005, 0.05");
  }

  cell (case_inv) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.30", "0.09, 0.41");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.20", "0.07, 0.33");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.50", "0.20, 0.62");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.35", "0.16, 0.44");
        }
      }
    }
  }

  cell (case_nand2) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.03, 0.34", "0.10, 0.46");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.28", "0.09, 0.39");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.55", "0.22, 0.68");
        }
        fall_transition (delay_2x2) {
          values ("0.03, 0.47", "0.19, 0.58");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.04, 0.36", "0.11, 0.48");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.30", "0.10, 0.41");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.57", "0.23, 0.70");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.49", "0.20, 0.60");
        }
      }
    }
  }

  cell (case_buf) {
    area : 6.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.40", "0.12, 0.51");
        }
        cell_fall (delay_2x2) {
          values ("0.04, 0.31", "0.10, 0.43");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.50", "0.20, 0.62");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.35", "0.16, 0.44");
        }
      }
    }
  }
}
