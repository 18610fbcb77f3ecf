library ("cellar_watch__dfrtp_4__tt_025C_0v90") {
    /* cellar-watch characterisation conditions at tt_025C_0v90
     * supply = 0.9 V
     * temperature = 25 C
     * constraint_load = Q 0.0005 pF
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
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
            capacitance : 0.001356612778;
            rise_capacitance : 0.001367655556;
            fall_capacitance : 0.00134557;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001611392778;
            rise_capacitance : 0.001626577778;
            fall_capacitance : 0.001596207778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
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
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("8.307534, 8.397048, 8.654494, 9.391259, 11.64385, 18.81002, 41.79219", \
                            "8.312788, 8.40221, 8.659602, 9.396392, 11.64899, 18.81516, 41.79733", \
                            "8.325597, 8.414831, 8.672215, 9.409011, 11.66161, 18.82778, 41.80974", \
                            "8.375314, 8.464986, 8.722422, 9.459185, 11.71178, 18.87796, 41.86008", \
                            "8.487665, 8.577078, 8.834492, 9.571267, 11.82383, 18.99002, 41.97207", \
                            "8.752068, 8.841414, 9.098847, 9.835613, 12.08818, 19.25437, 42.23626", \
                            "9.361995, 9.451463, 9.708871, 10.44565, 12.6982, 19.86439, 42.8459");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.7073859, 0.8002714, 1.098167, 2.075842, 5.304327, 15.75067, 49.34579", \
                            "0.7074621, 0.8003331, 1.098249, 2.075842, 5.304329, 15.75067, 49.34556", \
                            "0.7074368, 0.8003354, 1.098255, 2.075841, 5.304328, 15.75068, 49.34503", \
                            "0.7073703, 0.8002923, 1.098187, 2.075844, 5.304327, 15.75067, 49.34376", \
                            "0.7074726, 0.8003798, 1.098269, 2.075813, 5.304324, 15.75067, 49.34094", \
                            "0.7073551, 0.8003396, 1.098224, 2.075832, 5.304322, 15.75067, 49.33909", \
                            "0.7074039, 0.8003939, 1.098286, 2.075806, 5.304325, 15.75067, 49.34");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("12.15505, 12.27185, 12.55214, 13.07084, 13.87525, 15.1353, 17.74537", \
                            "12.1595, 12.27615, 12.55645, 13.07515, 13.87955, 15.13961, 17.74969", \
                            "12.16891, 12.28552, 12.56583, 13.08451, 13.88892, 15.14899, 17.75907", \
                            "12.22151, 12.33888, 12.61919, 13.1379, 13.94231, 15.20237, 17.81245", \
                            "12.32858, 12.44554, 12.72586, 13.24459, 14.04902, 15.30907, 17.91915", \
                            "12.56921, 12.68621, 12.96656, 13.48531, 14.28975, 15.54982, 18.15989", \
                            "13.12069, 13.23759, 13.51799, 14.03682, 14.84127, 16.10134, 18.71139");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("1.447603, 1.485481, 1.57371, 1.735918, 2.030194, 2.807782, 5.639966", \
                            "1.447597, 1.485421, 1.573702, 1.735932, 2.030237, 2.80776, 5.639972", \
                            "1.447579, 1.485461, 1.573687, 1.735986, 2.030256, 2.807751, 5.639966", \
                            "1.4476, 1.485494, 1.573741, 1.735914, 2.030211, 2.807784, 5.639963", \
                            "1.447639, 1.485558, 1.573782, 1.736018, 2.030255, 2.807785, 5.639965", \
                            "1.447704, 1.485632, 1.573873, 1.736122, 2.030312, 2.807783, 5.639958", \
                            "1.44782, 1.48574, 1.574031, 1.736171, 2.030328, 2.807815, 5.639936");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("8.181395, 8.299226, 8.582786, 9.129629, 10.05803, 11.38896, 13.70651", \
                            "8.182467, 8.300367, 8.583948, 9.130767, 10.05922, 11.39012, 13.70766", \
                            "8.185082, 8.302969, 8.586607, 9.133456, 10.06195, 11.39291, 13.71045", \
                            "8.228029, 8.3461, 8.629796, 9.176803, 10.10532, 11.43657, 13.75412", \
                            "8.331304, 8.449171, 8.732959, 9.280035, 10.2087, 11.54052, 13.85805", \
                            "8.587207, 8.705294, 8.989101, 9.536323, 10.46512, 11.79795, 14.11548", \
                            "9.167906, 9.285848, 9.569507, 10.11655, 11.04533, 12.37925, 14.69668");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("1.469228, 1.51033, 1.6147, 1.845763, 2.343559, 2.626335, 5.147706", \
                            "1.469479, 1.510189, 1.614324, 1.846077, 2.343615, 2.626446, 5.147878", \
                            "1.469468, 1.510349, 1.614622, 1.846164, 2.34368, 2.626378, 5.147911", \
                            "1.469305, 1.510344, 1.614715, 1.845753, 2.343694, 2.626639, 5.147735", \
                            "1.469527, 1.51033, 1.614554, 1.846129, 2.344039, 2.627323, 5.148", \
                            "1.469442, 1.510393, 1.614677, 1.84581, 2.344429, 2.62828, 5.147944", \
                            "1.469261, 1.51045, 1.614895, 1.845949, 2.345064, 2.628994, 5.148127");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003235133333;
            rise_capacitance : 0.003253744444;
            fall_capacitance : 0.003216522222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
