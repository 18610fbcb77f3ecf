library ("cellar_watch__sdfxtp_1__tt_025C_1v80") {
    /* cellar-watch characterisation conditions at tt_025C_1v80
     * supply = 1.8 V
     * temperature = 25 C
     * constraint_load = Q 0.0005 pF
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_5_5_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752;
        cell_footprint : "sky130_fd_sc_hd__sdfxtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
            capacitance : 0.001803639167;
            rise_capacitance : 0.001916527778;
            fall_capacitance : 0.001690750556;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001567737778;
            rise_capacitance : 0.001650044444;
            fall_capacitance : 0.001485431111;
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
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.2710696, 0.2782901, 0.2954441, 0.3379361, 0.4471075, 0.730797, 1.473347", \
                            "0.2758322, 0.2830489, 0.3002029, 0.3426949, 0.4518661, 0.7355558, 1.478104", \
                            "0.2868337, 0.2940487, 0.3112029, 0.3536948, 0.462866, 0.7465556, 1.489099", \
                            "0.311994, 0.3192093, 0.3363638, 0.3788555, 0.4880264, 0.7717163, 1.514246", \
                            "0.3578022, 0.3650172, 0.382172, 0.4246626, 0.5338317, 0.8175232, 1.560039", \
                            "0.4204282, 0.4276479, 0.4448057, 0.4872924, 0.596458, 0.880156, 1.622609", \
                            "0.4924421, 0.4996729, 0.5168367, 0.559314, 0.6684733, 0.952186, 1.694652");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.02529223, 0.0328801, 0.05363975, 0.1108982, 0.2640735, 0.6669742, 1.724634", \
                            "0.02529217, 0.03288192, 0.05363709, 0.1108985, 0.2640739, 0.6669742, 1.724634", \
                            "0.02529264, 0.03287986, 0.05363986, 0.1108988, 0.2640736, 0.6669742, 1.724634", \
                            "0.02529062, 0.0328818, 0.05364123, 0.1108995, 0.2640738, 0.6669702, 1.724634", \
                            "0.02529361, 0.03288816, 0.05364462, 0.1108997, 0.2640741, 0.6669711, 1.724634", \
                            "0.02533451, 0.03292107, 0.05366357, 0.1109081, 0.2640765, 0.6669721, 1.724633", \
                            "0.0254316, 0.03299513, 0.05371033, 0.1109243, 0.2640818, 0.6669716, 1.724634");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.285788, 0.2910919, 0.3021893, 0.3247931, 0.3745664, 0.4984856, 0.8223372", \
                            "0.2905149, 0.2958142, 0.3069126, 0.3295165, 0.3792899, 0.5032092, 0.8270609", \
                            "0.3013901, 0.3066886, 0.3177875, 0.3403911, 0.3901644, 0.5140838, 0.8379414", \
                            "0.3262738, 0.3315726, 0.3426712, 0.3652753, 0.4150487, 0.5389682, 0.8628357", \
                            "0.3709573, 0.3762555, 0.3873547, 0.409959, 0.4597322, 0.5836519, 0.9075312", \
                            "0.4311971, 0.4364869, 0.4475864, 0.4701915, 0.5199651, 0.6438853, 0.967035", \
                            "0.4985927, 0.5039012, 0.5150032, 0.5376109, 0.5873863, 0.7113064, 1.03518");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.01809336, 0.02178219, 0.0305842, 0.05237485, 0.1104722, 0.2702504, 0.6958883", \
                            "0.01808737, 0.02178405, 0.03058041, 0.05237708, 0.1104735, 0.2702499, 0.6958883", \
                            "0.01808748, 0.02177837, 0.03058094, 0.05237583, 0.1104732, 0.2702503, 0.6958883", \
                            "0.01808645, 0.02178524, 0.03058226, 0.05237723, 0.1104735, 0.27025, 0.6958883", \
                            "0.01809044, 0.02178567, 0.03058112, 0.05237763, 0.1104737, 0.27025, 0.6958883", \
                            "0.01809793, 0.02178917, 0.03058771, 0.05237783, 0.1104747, 0.2702506, 0.6958884", \
                            "0.01811323, 0.02179876, 0.03059592, 0.05238192, 0.1104755, 0.2702511, 0.6958887");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0016765;
            rise_capacitance : 0.001685244444;
            fall_capacitance : 0.001667755556;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.1036010742, -0.1363510742, -0.2223510742, -0.2746010742, -0.3313510742", \
                            "-0.0784370121, -0.1111870121, -0.1971870121, -0.2494370121, -0.3069370121", \
                            "-0.0529370121, -0.0864370121, -0.1724370121, -0.2239370121, -0.2821870121", \
                            "-0.0476870121, -0.0804370121, -0.1671870121, -0.2194370121, -0.2769370121", \
                            "-0.0551870121, -0.0879370121, -0.1746870121, -0.2269370121, -0.2844370121");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.1266235352, -0.1683735352, -0.2978735352, -0.3966235352, -0.5329628754", \
                            "-0.09993053913, -0.1416805391, -0.2741805391, -0.3781805391, -0.5223618697", \
                            "-0.05692928189, -0.09867928189, -0.2334292819, -0.3449292819, -0.5047285508", \
                            "-0.03253133237, -0.07503133237, -0.2097813324, -0.3227813324, -0.4874502465", \
                            "-0.009710922879, -0.05296092288, -0.1877109229, -0.3029609229, -0.4699609229");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.003587866111;
            rise_capacitance : 0.003749344444;
            fall_capacitance : 0.003426387778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        test_cell () {
            ff ("IQ", "IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
}
