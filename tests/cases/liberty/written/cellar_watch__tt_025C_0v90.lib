library ("cellar_watch__tt_025C_0v90") {
    define (def_sim_opt, library, string);
    define (default_arc_mode, library, string);
    define (default_constraint_arc_mode, library, string);
    define (driver_model, library, string);
    define (leakage_sim_opt, library, string);
    define (min_pulse_width_mode, library, string);
    define (simulator, library, string);
    define (switching_power_split_model, library, string);
    define (sim_opt, timing, string);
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
    nom_voltage : 0.9;
    operating_conditions ("tt_025C_0v90") {
        process : 1;
        temperature : 25;
        voltage : 0.9;
    }
    default_operating_conditions : "tt_025C_0v90";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 0.9);
    voltage_map ("VPWR", 0.9);
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.122474, 1.5");
        index_2 ("0.0005, 0.00900162, 0.162058");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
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
            capacitance : 0.001345433889;
            rise_capacitance : 0.001355811111;
            fall_capacitance : 0.001335056667;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001336765;
            rise_capacitance : 0.0013497;
            fall_capacitance : 0.00132383;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.280976297, -0.6128137138, -1.273882029", \
                            "0.04588688216, -0.2867936388, -0.9588827016", \
                            "0.608901215, 0.2797756461, -0.3896078438");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.6083206037, -0.8895443618, -1.581807155", \
                            "-0.3118874022, -0.5988925987, -1.277641716", \
                            "0.2165323362, -0.05957486805, -0.7204525212");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("1.890707496, 2.223860904, 2.883107175", \
                            "1.539899237, 1.874127415, 2.533135325", \
                            "0.9367711, 1.288589314, 1.955082749");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("6.448959665, 6.740950852, 7.433017277", \
                            "6.13647426, 6.43023545, 7.119096072", \
                            "5.464945993, 5.76518818, 6.457106032");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("6.650784, 8.732756, 45.79667", \
                            "6.724048, 8.806124, 45.87004", \
                            "7.68167, 9.763624, 46.82744");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.738407, 3.719585, 57.87888", \
                            "0.7384368, 3.719584, 57.87888", \
                            "0.7384463, 3.719587, 57.87888");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("6.82522, 7.297758, 11.15191", \
                            "6.899697, 7.372427, 11.22652", \
                            "7.79216, 8.265012, 12.11879");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.4019236, 0.6596885, 5.656154", \
                            "0.4019682, 0.6597536, 5.656151", \
                            "0.4021534, 0.6598342, 5.65615");
                }
            }
        }
    }
}
