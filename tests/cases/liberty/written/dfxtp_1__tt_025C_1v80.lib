library ("cellar_watch__dfxtp_1__tt_025C_1v80") {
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
            capacitance : 0.001808743333;
            rise_capacitance : 0.001923227778;
            fall_capacitance : 0.001694258889;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001680132778;
            rise_capacitance : 0.001771755556;
            fall_capacitance : 0.00158851;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03127441406, -0.12578125, -0.1645182292", \
                            "0.024609375, -0.06427001953, -0.1013590495", \
                            "0.02552083333, -0.06081136068, -0.09896850586");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03332519531, -0.2364949544, -0.4979614258", \
                            "0.06744791667, -0.1400756836, -0.4245605469", \
                            "0.1291992188, -0.07576497396, -0.3635864258");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.07331542969, 0.1834309896, 0.2548563639", \
                            "0.0004557291667, 0.09915161133, 0.1546681722", \
                            "-0.006180826823, 0.08648173014, 0.1359939575");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.114074707, 0.336726888, 0.6674372355", \
                            "0.007975260417, 0.2252197266, 0.5526936849", \
                            "-0.06180826823, 0.1537729899, 0.4760665894");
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
                    values ("0.2716697, 0.3383759, 1.467559", \
                            "0.312772, 0.3794773, 1.5085", \
                            "0.4938991, 0.5606207, 1.689527");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.02555728, 0.1108329, 1.715194", \
                            "0.02555989, 0.1108332, 1.715194", \
                            "0.02571492, 0.1108635, 1.715194");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.2869724, 0.3259347, 0.8207619", \
                            "0.3273083, 0.3662714, 0.8610494", \
                            "0.4991517, 0.5381331, 1.032922");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.00900162, 0.162058");
                    values ("0.01824233, 0.05244229, 0.6921031", \
                            "0.01824628, 0.05244334, 0.6921032", \
                            "0.0182714, 0.0524531, 0.6921035");
                }
            }
        }
    }
}
