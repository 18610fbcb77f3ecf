/* cellar-watch test input: SYNTHETIC (made-up round numbers, not from the kit), tests/test_minmax.py;
   see tests/cases/minmax/README.md.  Units: ns, pF. */
library (cw_synth_hd) {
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
  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20.0;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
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
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.25, 0.35, 0.95", "0.35, 0.45, 1.15", "0.45, 0.65, 1.45");
        }
        cell_fall (delay_3x3) {
          values ("0.40, 0.50, 1.15", "0.50, 0.65, 1.35", "0.65, 0.85, 1.75");
        }
        rise_transition (delay_3x3) {
          values ("0.09, 0.14, 0.84", "0.14, 0.24, 0.94", "0.24, 0.34, 1.04");
        }
        fall_transition (delay_3x3) {
          values ("0.02, 0.05, 0.57", "0.05, 0.12, 0.67", "0.12, 0.22, 0.77");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.30, 0.40, 1.00", "0.40, 0.50, 1.20", "0.50, 0.70, 1.50");
        }
        cell_fall (delay_3x3) {
          values ("0.35, 0.45, 1.10", "0.45, 0.60, 1.30", "0.60, 0.80, 1.70");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.10, 0.80", "0.10, 0.20, 0.90", "0.20, 0.30, 1.00");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.08, 0.60", "0.08, 0.15, 0.70", "0.15, 0.25, 0.80");
        }
      }
    }
  }
}
