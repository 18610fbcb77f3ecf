/* cellar-watch test input: SYNTHETIC (made-up round numbers, not from the kit), tests/test_minmax.py;
   see tests/cases/minmax/README.md.  Units: ns, pF. */
library (cw_synth_hd_async) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions (typ) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
  }
  default_operating_conditions : typ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.05, 0.5, 1.0");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.5, 1.0");
  }
  cell (sky130_fd_sc_hd__dfrtp_4) {
    area : 25.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.21, 0.31, 0.51");
        }
        fall_constraint (width_3) {
          values ("0.23, 0.33, 0.53");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.10, 0.20, 0.30", "0.15, 0.25, 0.40", "0.20, 0.30, 0.50");
        }
        fall_constraint (constraint_3x3) {
          values ("0.20, 0.30, 0.40", "0.25, 0.40, 0.50", "0.30, 0.50, 0.70");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.05, -0.10, -0.20", "0.00, -0.05, -0.10", "0.05, 0.00, -0.05");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.10, -0.20, -0.30", "-0.05, -0.10, -0.20", "0.00, -0.05, -0.10");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.16, 0.26, 0.46", "0.12, 0.22, 0.42", "0.06, 0.16, 0.36");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.14, 0.04, -0.16", "0.24, 0.14, -0.06", "0.34, 0.24, 0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.32, 0.42, 0.62");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.31, 0.41, 1.01", "0.41, 0.51, 1.21", "0.51, 0.71, 1.51");
        }
        cell_fall (delay_3x3) {
          values ("0.36, 0.46, 1.11", "0.46, 0.61, 1.31", "0.61, 0.81, 1.71");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.11, 0.81", "0.11, 0.21, 0.91", "0.21, 0.31, 1.01");
        }
        fall_transition (delay_3x3) {
          values ("0.90, 0.92, 0.94", "0.91, 0.93, 0.95", "0.92, 0.94, 0.96");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.25, 0.35, 0.95", "0.35, 0.50, 1.10", "0.50, 0.65, 1.35");
        }
        fall_transition (delay_3x3) {
          values ("0.02, 0.05, 0.50", "0.05, 0.10, 0.60", "0.10, 0.18, 0.70");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_fall (delay_3x3) {
          values ("0.22, 0.32, 0.92", "0.32, 0.47, 1.07", "0.47, 0.62, 1.32");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.07, 0.52", "0.07, 0.12, 0.62", "0.12, 0.20, 0.72");
        }
      }
    }
  }
}
