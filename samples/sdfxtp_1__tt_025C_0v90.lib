library ("cellar_watch__sdfxtp_1__tt_025C_0v90") {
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
            capacitance : 0.001344838889;
            rise_capacitance : 0.001355522222;
            fall_capacitance : 0.001334155556;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001294577778;
            rise_capacitance : 0.001304377778;
            fall_capacitance : 0.001284777778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("2.908436486, 2.984555722, 3.233463006, 3.46144741, 3.851198275", \
                            "2.820701862, 2.897830428, 3.146862731, 3.374272733, 3.764093499", \
                            "2.542968635, 2.619456364, 2.868611686, 3.096643904, 3.487050865", \
                            "2.291952719, 2.368052712, 2.617345761, 2.844829914, 3.235160581", \
                            "1.898445306, 1.974828066, 2.223224409, 2.451408867, 2.840905178");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("9.915255407, 9.958828307, 10.16014447, 10.37545221, 10.75997215", \
                            "9.834236263, 9.878413496, 10.08003346, 10.29462792, 10.67916847", \
                            "9.595608306, 9.639650649, 9.841104286, 10.05637844, 10.44036711", \
                            "9.367272737, 9.411181828, 9.612456127, 9.827422187, 10.21226558", \
                            "8.956924824, 8.999785109, 9.20192872, 9.416700298, 9.801092947");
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
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("6.737899, 6.940489, 7.464244, 8.825678, 12.38289, 21.69709, 46.11028", \
                            "6.740742, 6.947476, 7.471243, 8.832681, 12.38989, 21.70409, 46.11729", \
                            "6.762616, 6.964504, 7.488263, 8.849691, 12.40691, 21.72111, 46.13429", \
                            "6.807764, 7.010641, 7.534412, 8.89585, 12.45306, 21.76727, 46.18042", \
                            "6.913314, 7.116055, 7.639813, 9.001241, 12.55846, 21.87266, 46.28572", \
                            "7.164174, 7.366836, 7.890588, 9.25202, 12.80923, 22.12343, 46.53623", \
                            "7.75817, 7.960827, 8.484578, 9.845997, 13.40318, 22.71736, 47.12962");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.7303895, 1.010017, 1.754044, 3.722688, 8.90413, 22.50874, 58.20271", \
                            "0.7304242, 1.010004, 1.754049, 3.722695, 8.904126, 22.50827, 58.20272", \
                            "0.7303872, 1.010029, 1.75404, 3.722694, 8.904123, 22.50801, 58.20273", \
                            "0.7304244, 1.010008, 1.75405, 3.722695, 8.904116, 22.50794, 58.20273", \
                            "0.730411, 1.01003, 1.75404, 3.722694, 8.904099, 22.50794, 58.20271", \
                            "0.7304221, 1.010019, 1.754046, 3.722688, 8.904046, 22.50794, 58.20264", \
                            "0.7304471, 1.010018, 1.754054, 3.722694, 8.90418, 22.50794, 58.20224");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("6.793586, 6.872588, 7.019084, 7.266085, 7.706849, 8.671373, 11.13325", \
                            "6.795818, 6.880031, 7.026559, 7.273538, 7.714312, 8.678832, 11.14076", \
                            "6.820136, 6.898399, 7.044893, 7.291892, 7.73266, 8.697184, 11.15917", \
                            "6.867992, 6.947581, 7.094111, 7.34108, 7.781861, 8.746379, 11.20849", \
                            "6.974168, 7.053608, 7.200129, 7.447135, 7.887903, 8.852433, 11.31479", \
                            "7.212953, 7.292273, 7.438795, 7.685791, 8.126576, 9.091107, 11.55401", \
                            "7.764224, 7.843504, 7.990039, 8.237054, 8.677845, 9.642387, 12.10629");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
                    values ("0.3988628, 0.4346842, 0.5045645, 0.6568738, 1.066364, 2.282427, 5.685691", \
                            "0.39889, 0.4346918, 0.5045301, 0.6568835, 1.066369, 2.282427, 5.685694", \
                            "0.3989067, 0.4346825, 0.504577, 0.6568681, 1.06637, 2.282426, 5.685692", \
                            "0.3988671, 0.4346425, 0.5046114, 0.6568252, 1.066361, 2.28243, 5.685694", \
                            "0.3989326, 0.4347398, 0.5045875, 0.6569089, 1.066378, 2.282428, 5.685691", \
                            "0.3989337, 0.4347107, 0.5046813, 0.6568232, 1.06639, 2.282428, 5.68569", \
                            "0.3990548, 0.4348035, 0.5047536, 0.6568791, 1.066408, 2.282429, 5.685686");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.001375631667;
            rise_capacitance : 0.001382211111;
            fall_capacitance : 0.001369052222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.002703411111;
            rise_capacitance : 0.002742633333;
            fall_capacitance : 0.002664188889;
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
