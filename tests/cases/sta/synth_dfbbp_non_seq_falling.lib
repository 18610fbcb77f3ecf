/* cellar-watch test input: synth_dfbbp.lib with one planted fault: the non_seq_setup check on RESET_B (related SET_B) says non_seq_setup_falling */
/* cellar-watch test input: a SYNTHETIC dfbbp_1-like flop (asynchronous active-low clear and preset) with
   made-up numbers.  Not characterised, not from the kit.  The four corners of every cell of
   a 3x3 table differ, so tests/test_sta_async.py's own bilinear (2-D) and linear (1-D)
   interpolation of these tables tells an interval or an axis apart.  Units: ns, pF.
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
          values ("0.10, 0.211, 0.311", "0.163, 0.337, 0.417", "0.205, 0.383, 0.544");
        }
        fall_constraint (constraint_3x3) {
          values ("0.20, 0.311, 0.411", "0.263, 0.487, 0.517", "0.305, 0.583, 0.744");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.05, -0.089, -0.189", "0.013, 0.037, -0.083", "0.055, 0.083, -0.006");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.10, -0.189, -0.289", "-0.037, -0.013, -0.183", "0.005, 0.033, -0.056");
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
          values ("0.17, 0.281, 0.481", "0.143, 0.317, 0.447", "0.075, 0.253, 0.414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.15, 0.061, -0.139", "0.263, 0.237, -0.033", "0.355, 0.333, 0.094");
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
        timing_type : non_seq_setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.221, 0.421", "0.103, 0.277, 0.407", "0.055, 0.233, 0.394");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : non_seq_hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.13, 0.091, 0.041", "0.193, 0.217, 0.097", "0.235, 0.263, 0.174");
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
          values ("0.18, 0.291, 0.491", "0.153, 0.327, 0.457", "0.085, 0.263, 0.424");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.16, 0.071, -0.129", "0.273, 0.247, -0.023", "0.365, 0.343, 0.104");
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
          values ("0.12, 0.231, 0.431", "0.113, 0.287, 0.417", "0.065, 0.243, 0.404");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : non_seq_hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.14, 0.101, 0.051", "0.203, 0.227, 0.107", "0.245, 0.273, 0.184");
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
          values ("0.33, 0.441, 1.041", "0.443, 0.617, 1.247", "0.535, 0.813, 1.574");
        }
        cell_fall (delay_3x3) {
          values ("0.38, 0.491, 1.141", "0.493, 0.717, 1.347", "0.635, 0.913, 1.774");
        }
        rise_transition (delay_3x3) {
          values ("0.95, 0.971, 0.981", "0.968, 1.052, 0.992", "0.965, 1.053, 1.024");
        }
        fall_transition (delay_3x3) {
          values ("0.90, 0.931, 0.951", "0.923, 1.017, 0.967", "0.925, 1.023, 1.004");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.24, 0.351, 0.951", "0.353, 0.577, 1.107", "0.495, 0.723, 1.384");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.091, 0.541", "0.093, 0.217, 0.647", "0.135, 0.293, 0.774");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.27, 0.381, 0.981", "0.383, 0.607, 1.137", "0.525, 0.753, 1.414");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.101, 0.571", "0.103, 0.237, 0.677", "0.155, 0.323, 0.804");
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
          values ("0.40, 0.511, 1.111", "0.513, 0.687, 1.317", "0.605, 0.883, 1.644");
        }
        cell_fall (delay_3x3) {
          values ("0.42, 0.531, 1.161", "0.533, 0.757, 1.367", "0.675, 0.953, 1.814");
        }
        rise_transition (delay_3x3) {
          values ("0.95, 0.971, 0.981", "0.968, 1.052, 0.992", "0.965, 1.053, 1.024");
        }
        fall_transition (delay_3x3) {
          values ("0.90, 0.931, 0.951", "0.923, 1.017, 0.967", "0.925, 1.023, 1.004");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.29, 0.401, 1.001", "0.403, 0.627, 1.157", "0.545, 0.773, 1.434");
        }
        rise_transition (delay_3x3) {
          values ("0.07, 0.111, 0.581", "0.113, 0.247, 0.687", "0.165, 0.333, 0.814");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.26, 0.371, 0.971", "0.373, 0.597, 1.127", "0.515, 0.743, 1.404");
        }
        fall_transition (delay_3x3) {
          values ("0.055, 0.096, 0.546", "0.098, 0.222, 0.652", "0.14, 0.298, 0.779");
        }
      }
    }
  }
}
