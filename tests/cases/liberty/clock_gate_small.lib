library ("cw_clock_gate") {
    /* a hand-written clock gate in the writer's own form: made-up round numbers */
    define (violation_delay_degrade_pct, timing, string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.1, 0.2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.2");
        index_2 ("0.01, 0.02");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 0.2");
        index_2 ("0.1, 0.2");
    }
    cell ("cw_dlclkp_1") {
        area : 10;
        cell_footprint : "cw_dlclkp";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.003;
            rise_capacitance : 0.004;
            fall_capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                related_output_pin : "GCLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                fall_constraint ("constraint_2_0_1") {
                    index_1 ("0.1, 0.2");
                    values ("0.2, 0.3");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            capacitance : 0.001;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.1, 0.2");
                    values ("-0.1, -0.1", \
                            "-0.2, -0.2");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.1, 0.2");
                    values ("-0.1, -0.2", \
                            "-0.2, -0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.1, 0.2");
                    values ("0.1, 0.2", \
                            "0.2, 0.3");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.1, 0.2");
                    values ("0.2, 0.3", \
                            "0.3, 0.4");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.1, 0.2", \
                            "0.2, 0.3");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.05, 0.1", \
                            "0.1, 0.15");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.1, 0.2", \
                            "0.2, 0.3");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.04, 0.08", \
                            "0.08, 0.12");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
