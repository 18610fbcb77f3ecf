library ("cellar_watch__dfxtp_1__tt_025C_0v90") {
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
            capacitance : 0.001346442222;
            rise_capacitance : 0.001357833333;
            fall_capacitance : 0.001335051111;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001339372778;
            rise_capacitance : 0.0013528;
            fall_capacitance : 0.001325945556;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("1.895894944, 1.977359179, 2.233025542, 2.476608504, 2.891150201", \
                            "1.80838057, 1.888203619, 2.145065693, 2.387851937, 2.802927762", \
                            "1.540515375, 1.621753491, 1.878003212, 2.120823159, 2.53608199", \
                            "1.309153262, 1.389952565, 1.647039494, 1.890878544, 2.30432357", \
                            "0.9397319557, 1.023426833, 1.293075817, 1.542093933, 1.957435249");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("6.448401212, 6.50381716, 6.753426549, 7.00140393, 7.437624214", \
                            "6.369736812, 6.425720827, 6.675470523, 6.923193062, 7.359273094", \
                            "6.129074293, 6.184738737, 6.434785792, 6.683002626, 7.118964126", \
                            "5.896087378, 5.953666356, 6.202511005, 6.450248017, 6.886143683", \
                            "5.476804267, 5.532962904, 5.782594629, 6.030500786, 6.466298694");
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
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("6.650654, 6.853267, 7.375793, 8.732693, 12.27464, 21.54016, 45.79658", \
                            "6.657979, 6.860455, 7.382978, 8.73987, 12.28182, 21.54734, 45.80377", \
                            "6.676224, 6.879045, 7.401572, 8.758477, 12.30043, 21.56595, 45.82154", \
                            "6.723303, 6.926557, 7.449079, 8.805965, 12.34792, 21.61344, 45.86987", \
                            "6.833437, 7.036089, 7.558609, 8.915496, 12.45745, 21.72297, 45.9794", \
                            "7.088076, 7.290647, 7.813166, 9.170043, 12.71198, 21.9775, 46.23396", \
                            "7.681588, 7.884124, 8.40664, 9.763508, 13.30542, 22.57091, 46.8274");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.738397, 1.017449, 1.758268, 3.719631, 8.877799, 22.41054, 57.88333", \
                            "0.7384375, 1.017464, 1.758284, 3.719633, 8.877783, 22.41054, 57.88334", \
                            "0.7384185, 1.017443, 1.758271, 3.71963, 8.877773, 22.41054, 57.88335", \
                            "0.7384434, 1.017461, 1.75829, 3.719635, 8.877759, 22.41054, 57.88337", \
                            "0.7384375, 1.017467, 1.758288, 3.719634, 8.877831, 22.41054, 57.88338", \
                            "0.7384326, 1.017451, 1.758289, 3.719632, 8.878678, 22.41054, 57.88335", \
                            "0.7384651, 1.017448, 1.758286, 3.719629, 8.878377, 22.41054, 57.88266");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("6.825941, 6.904852, 7.051543, 7.298838, 7.739199, 8.699538, 11.1467", \
                            "6.833402, 6.912317, 7.058967, 7.306275, 7.746644, 8.70698, 11.15419", \
                            "6.852265, 6.931124, 7.077813, 7.325116, 7.765476, 8.725817, 11.17259", \
                            "6.899446, 6.979484, 7.126137, 7.373462, 7.813828, 8.774171, 11.22153", \
                            "7.00583, 7.085213, 7.231893, 7.479201, 7.919571, 8.879911, 11.32751", \
                            "7.243689, 7.32296, 7.469645, 7.716989, 8.157352, 9.117708, 11.56578", \
                            "7.792615, 7.871836, 8.018547, 8.265908, 8.706275, 9.66664, 12.1156");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.4025143, 0.4382669, 0.508129, 0.6600388, 1.06722, 2.275217, 5.656195", \
                            "0.4025994, 0.4382539, 0.508163, 0.6599612, 1.067195, 2.275212, 5.656195", \
                            "0.4025789, 0.438284, 0.5081241, 0.6600478, 1.06723, 2.275221, 5.656193", \
                            "0.4025888, 0.4383169, 0.508148, 0.6599982, 1.067246, 2.275227, 5.656193", \
                            "0.4025361, 0.4382767, 0.5081927, 0.6600137, 1.067183, 2.275207, 5.656193", \
                            "0.4026334, 0.4384051, 0.5081777, 0.6600746, 1.067271, 2.275232, 5.656188", \
                            "0.4027249, 0.4384907, 0.5082467, 0.6601195, 1.067287, 2.275234, 5.656184");
                }
            }
        }
    }
}
