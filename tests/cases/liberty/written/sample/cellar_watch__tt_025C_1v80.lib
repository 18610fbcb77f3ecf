library ("cellar_watch__tt_025C_1v80") {
    /* cellar-watch characterisation conditions at tt_025C_1v80
     * supply = 1.8 V
     * temperature = 25 C
     * constraint_load = Q 0.0005 pF, Q_N 0.0005 pF
     * window = 2 ns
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
            capacitance : 0.001818243056;
            rise_capacitance : 0.001936538889;
            fall_capacitance : 0.001699947222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    values ("0.2030986328, 0.2120986328, 0.3123486328");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001630725833;
            rise_capacitance : 0.001734738889;
            fall_capacitance : 0.001526712778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    index_2 ("0.01, 0.122474, 0.5");
                    values ("-0.04904785156, -0.08629785156, -0.1565478516", \
                            "-0.02104785156, -0.05904785156, -0.1247978516", \
                            "0.01070214844, -0.02579785156, -0.08929785156");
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
                    values ("0.5140973, 0.5314568, 0.5746394", \
                            "0.5250243, 0.5423814, 0.5855638", \
                            "0.5500777, 0.5674343, 0.610617");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.03406044, 0.05465647, 0.1128225", \
                            "0.03405947, 0.05465631, 0.1128215", \
                            "0.03405836, 0.05465708, 0.1128226");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.418188, 0.4296769, 0.4530571", \
                            "0.4291374, 0.440622, 0.4640026", \
                            "0.4540773, 0.465562, 0.4889424");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.02349734, 0.03236363, 0.05449367", \
                            "0.02350374, 0.03236627, 0.05449449", \
                            "0.02350078, 0.03236436, 0.05449401");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.3164044, 0.3279384, 0.3513741", \
                            "0.329457, 0.3409878, 0.3644232", \
                            "0.3610018, 0.3725287, 0.3959645");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.02361422, 0.03249414, 0.05461385", \
                            "0.02361514, 0.03249195, 0.05461749", \
                            "0.02362634, 0.03249335, 0.05461409");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.318432, 0.3359334, 0.3791906", \
                            "0.3314192, 0.3489143, 0.3921718", \
                            "0.3628725, 0.380367, 0.4236239");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.03494946, 0.05524893, 0.1131187", \
                            "0.03494076, 0.05525433, 0.1131172", \
                            "0.0349471, 0.05525089, 0.1131188");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.2129479, 0.2244698, 0.247895", \
                            "0.2232475, 0.2347685, 0.2581929", \
                            "0.2449422, 0.2564632, 0.2798892");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.0230506, 0.0531329, 0.122474");
                    index_2 ("0.00131895, 0.00347924, 0.00917788");
                    values ("0.02358556, 0.03246205, 0.05459082", \
                            "0.02358942, 0.03246062, 0.05459086", \
                            "0.02358211, 0.03246201, 0.05459047");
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
            capacitance : 0.001600909444;
            rise_capacitance : 0.001684466667;
            fall_capacitance : 0.001517352222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    values ("0.2331132813, 0.2673632812, 0.5311132813");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.122474, 0.5");
                    index_2 ("0.01, 0.122474, 0.5");
                    values ("-0.09859619141, -0.08259619141, -0.08759619141", \
                            "-0.1353461914, -0.1183461914, -0.1233461914", \
                            "-0.2333461914, -0.2088461914, -0.1998461914");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003743075556;
            rise_capacitance : 0.0038581;
            fall_capacitance : 0.003628051111;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
