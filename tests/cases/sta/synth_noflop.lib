/* cellar-watch test input: a SYNTHETIC library with an inverter and NO flop (made-up numbers; ns, pF). */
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
  cell (sky130_fd_sc_hd__inv_1) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.10, 0.211, 0.611", "0.213, 0.387, 0.717", "0.305, 0.483, 0.844");
        }
        cell_fall (delay_3x3) {
          values ("0.10, 0.211, 0.611", "0.213, 0.387, 0.717", "0.305, 0.483, 0.844");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.111, 0.511", "0.113, 0.287, 0.617", "0.205, 0.383, 0.744");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.111, 0.511", "0.113, 0.287, 0.617", "0.205, 0.383, 0.744");
        }
      }
    }
  }
}
