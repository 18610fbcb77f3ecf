/* cellar-watch test input: a SYNTHETIC dfbbp_1-like flop (asynchronous active-low clear and preset) with
   made-up round numbers.  Not characterised, not from the kit: chosen so OpenSTA's results can
   be checked by hand (bilinear / linear interpolation).  Units: ns, pF.
   Variants: synth_dfbbp_*.lib. */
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
  cell (sky130_fd_sc_hd__dfbbp_1) {
    area : 30.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.22, 0.32, 0.52");
        }
        fall_constraint (width_3) {
          values ("0.24, 0.34, 0.54");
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
          values ("0.17, 0.27, 0.47", "0.13, 0.23, 0.43", "0.07, 0.17, 0.37");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.15, 0.05, -0.15", "0.25, 0.15, -0.05", "0.35, 0.25, 0.05");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.33, 0.43, 0.63");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : non_seq_setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.21, 0.41", "0.09, 0.19, 0.39", "0.05, 0.15, 0.35");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : non_seq_hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.13, 0.08, 0.03", "0.18, 0.13, 0.08", "0.23, 0.18, 0.13");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.18, 0.28, 0.48", "0.14, 0.24, 0.44", "0.08, 0.18, 0.38");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.16, 0.06, -0.14", "0.26, 0.16, -0.04", "0.36, 0.26, 0.06");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.34, 0.44, 0.64");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : non_seq_setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.12, 0.22, 0.42", "0.10, 0.20, 0.40", "0.06, 0.16, 0.36");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : non_seq_hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.14, 0.09, 0.04", "0.19, 0.14, 0.09", "0.24, 0.19, 0.14");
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
          values ("0.33, 0.43, 1.03", "0.43, 0.53, 1.23", "0.53, 0.73, 1.53");
        }
        cell_fall (delay_3x3) {
          values ("0.38, 0.48, 1.13", "0.48, 0.63, 1.33", "0.63, 0.83, 1.73");
        }
        rise_transition (delay_3x3) {
          values ("0.95, 0.96, 0.97", "0.955, 0.965, 0.975", "0.96, 0.97, 0.98");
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
          values ("0.24, 0.34, 0.94", "0.34, 0.49, 1.09", "0.49, 0.64, 1.34");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.08, 0.53", "0.08, 0.13, 0.63", "0.13, 0.21, 0.73");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.27, 0.37, 0.97", "0.37, 0.52, 1.12", "0.52, 0.67, 1.37");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.09, 0.56", "0.09, 0.15, 0.66", "0.15, 0.24, 0.76");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQ_N";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.40, 0.50, 1.10", "0.50, 0.60, 1.30", "0.60, 0.80, 1.60");
        }
        cell_fall (delay_3x3) {
          values ("0.42, 0.52, 1.15", "0.52, 0.67, 1.35", "0.67, 0.87, 1.77");
        }
        rise_transition (delay_3x3) {
          values ("0.95, 0.96, 0.97", "0.955, 0.965, 0.975", "0.96, 0.97, 0.98");
        }
        fall_transition (delay_3x3) {
          values ("0.90, 0.92, 0.94", "0.91, 0.93, 0.95", "0.92, 0.94, 0.96");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.29, 0.39, 0.99", "0.39, 0.54, 1.14", "0.54, 0.69, 1.39");
        }
        rise_transition (delay_3x3) {
          values ("0.07, 0.10, 0.57", "0.10, 0.16, 0.67", "0.16, 0.25, 0.77");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.26, 0.36, 0.96", "0.36, 0.51, 1.11", "0.51, 0.66, 1.36");
        }
        fall_transition (delay_3x3) {
          values ("0.055, 0.085, 0.535", "0.085, 0.135, 0.635", "0.135, 0.215, 0.735");
        }
      }
    }
  }
}
