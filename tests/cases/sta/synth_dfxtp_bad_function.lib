/* cellar-watch test input: synth_dfxtp.lib with one planted fault: Q's function names an unknown pin (OpenSTA warns, then segfaults) */
/* cellar-watch test input: a SYNTHETIC dfxtp_1-like flop with made-up numbers.
   Not characterised, not from the kit.  The four corners of every cell of a 3x3 table
   differ, so tests/test_sta.py's own bilinear interpolation of these tables tells an
   interval or an axis apart.  Units: ns, pF.  Variants: synth_dfxtp_*.lib. */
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
      capacitance : 0.055;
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
    pin (Q) {
      direction : output;
      function : "IQX";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.30, 0.411, 1.011", "0.413, 0.587, 1.217", "0.505, 0.783, 1.544");
        }
        cell_fall (delay_3x3) {
          values ("0.35, 0.461, 1.111", "0.463, 0.687, 1.317", "0.605, 0.883, 1.744");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.111, 0.811", "0.113, 0.287, 0.917", "0.205, 0.383, 1.044");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.091, 0.611", "0.093, 0.237, 0.717", "0.155, 0.333, 0.844");
        }
      }
    }
  }
}
