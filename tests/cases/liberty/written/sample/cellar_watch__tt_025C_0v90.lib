library ("cellar_watch__tt_025C_0v90") {
    /* cellar-watch characterisation conditions at tt_025C_0v90
     * supply = 0.9 V
     * temperature = 25 C
     * constraint_load = Q 0.0005 pF, Q_N 0.0005 pF
     * window = 34.2967508 ns
     * pushout = 10 %
     * rail_fraction = 10 %
     * bisection_tolerance = 0.001 ns
     * pincap_slew = 0.122474 ns
     * clk2q_d_slew = 0.01 ns
     * clock : 50 % duty; half period H = window + full ramp(CLK) + 2 x full ramp(D); full ramp = slew / (upper - lower threshold) x slew derate
     * schedule : precondition rising edge at H/4 + full ramp(CLK) + full ramp(D); CLK falls H later; measured rising edge 2H after the precondition edge; the run ends H after it
     * setup : D holds its previous value from the DC operating point until its measured transition
     * hold : D takes the value to capture at the falling edge H before the measured edge
     * state-dependent data pin (an enable) : the precondition edge loads the state opposite to what the measured edge may load; the other data pins take their levels for the measured edge at the falling edge H before it, at clk2q_d_slew, as does the constrained pin where the precondition needs its other level; such a setup is relaxed at H/2
     * relaxed : setup D at H before the edge, hold D at H/2 after it; wrong side D at H/2 across the edge; a relaxed clk-to-q of window/2 or more does not latch
     * pass : Q within rail_fraction of the opposite rail before the edge and of the captured rail at the end; clk-to-q at most (1 + pushout) x relaxed
     * pin_capacitance : charge of the pin's source over its 0-100 % ramp at pincap_slew / supply; other inputs low; outputs at constraint_load
     * clk_to_q : D moves H/2 after each edge at clk2q_d_slew; window doubled by count until Q settles
     * end of conditions */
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfbbp_1") {
        area : 32.5312;
        cell_footprint : "sky130_fd_sc_hd__dfbbp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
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
            capacitance : 0.001354622778;
            rise_capacitance : 0.001365044444;
            fall_capacitance : 0.001344201111;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    values ("5.992744521, 5.95938647, 5.834262633");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001268855556;
            rise_capacitance : 0.001282677778;
            fall_capacitance : 0.001255033333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    index_2 ("0.01, 0.122474, 0.5");
                    values ("-0.5948419519, -0.6773298007, -0.9347680413", \
                            "-0.501159819, -0.5841644141, -0.8424746159", \
                            "-0.2349714358, -0.3172214358, -0.5877214358");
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
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("14.53348, 15.06175, 16.44742", \
                            "14.55373, 15.08372, 16.46941", \
                            "14.60125, 15.13117, 16.51685");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("1.025496, 1.778839, 3.784707", \
                            "1.025465, 1.778838, 3.784708", \
                            "1.02547, 1.778837, 3.784712");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("9.738654, 9.8509, 10.05926", \
                            "9.759878, 9.873816, 10.08218", \
                            "9.809104, 9.922934, 10.13131");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.3483143, 0.4168773, 0.582881", \
                            "0.348308, 0.4168638, 0.5828978", \
                            "0.3483075, 0.4168251, 0.5829067");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("6.487475, 6.60095, 6.810317", \
                            "6.505473, 6.622033, 6.831408", \
                            "6.553416, 6.668385, 6.877748");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.351558, 0.4202485, 0.586136", \
                            "0.3515465, 0.4201889, 0.5861405", \
                            "0.3516188, 0.4202562, 0.58613");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("8.865584, 9.397392, 10.78149", \
                            "8.879486, 9.411359, 10.79548", \
                            "8.919422, 9.451192, 10.83526");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("1.032306, 1.78294, 3.785392", \
                            "1.03226, 1.782995, 3.785372", \
                            "1.032353, 1.78293, 3.78543");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("3.561356, 3.674676, 3.88408", \
                            "3.582905, 3.699242, 3.908644", \
                            "3.637812, 3.752831, 3.962226");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.3515257, 0.4200859, 0.5861014", \
                            "0.3514588, 0.4200825, 0.5861011", \
                            "0.3515541, 0.4201586, 0.5860746");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.001214572778;
            rise_capacitance : 0.001222555556;
            fall_capacitance : 0.00120659;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00313991;
            rise_capacitance : 0.003149122222;
            fall_capacitance : 0.003130697778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
