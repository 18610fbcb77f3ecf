/* cellar-watch test input: synth_dfrtp.lib with one planted fault: RESET_B has no min_pulse_width table (no pulse width check on it) */
/* cellar-watch test input: a SYNTHETIC dfrtp_4-like flop (asynchronous active-low clear) with
   made-up numbers.  Not characterised, not from the kit.  The four corners of every cell of
   a 3x3 table differ, so tests/test_sta_async.py's own bilinear (2-D) and linear (1-D)
   interpolation of these tables tells an interval or an axis apart.  Units: ns, pF.
   Variants: synth_dfrtp_*.lib. */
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
          values ("0.16, 0.271, 0.471", "0.133, 0.307, 0.437", "0.065, 0.243, 0.404");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.14, 0.051, -0.149", "0.253, 0.227, -0.043", "0.345, 0.323, 0.084");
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
          values ("0.31, 0.421, 1.021", "0.423, 0.597, 1.227", "0.515, 0.793, 1.554");
        }
        cell_fall (delay_3x3) {
          values ("0.36, 0.471, 1.121", "0.473, 0.697, 1.327", "0.615, 0.893, 1.754");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.121, 0.821", "0.123, 0.297, 0.927", "0.215, 0.393, 1.054");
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
          values ("0.22, 0.331, 0.931", "0.333, 0.557, 1.087", "0.475, 0.703, 1.364");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.081, 0.531", "0.083, 0.207, 0.637", "0.125, 0.283, 0.764");
        }
      }
    }
  }
}
