library ("cellar_watch__dfbbp_1__tt_025C_0v90") {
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
    lu_table_template ("constraint_5_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3, 4, 5");
    }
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
                rise_constraint ("constraint_5_0_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("5.992744521, 5.95938647, 5.834262633, 5.753357819, 5.825274792");
                }
                fall_constraint ("constraint_5_0_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("11.08570116, 11.07216881, 11.04567778, 11.02787957, 11.00418686");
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
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("14.32239, 14.52567, 15.05529, 16.44096, 20.08609, 29.69085, 55.00682", \
                            "14.32832, 14.53081, 15.06041, 16.4461, 20.09121, 29.69598, 55.01194", \
                            "14.35022, 14.5538, 15.0834, 16.46909, 20.11421, 29.71897, 55.03475", \
                            "14.39781, 14.60201, 15.13162, 16.5173, 20.16242, 29.76718, 55.08314", \
                            "14.50379, 14.70791, 15.23752, 16.6232, 20.26832, 29.87308, 55.18904", \
                            "14.74325, 14.94715, 15.47675, 16.86244, 20.50756, 30.11232, 55.4283", \
                            "15.29574, 15.49962, 16.02922, 17.4149, 21.06003, 30.66479, 55.98075");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.7442733, 1.025481, 1.778811, 3.784708, 9.098002, 23.12964, 60.14725", \
                            "0.7442702, 1.0255, 1.778816, 3.784711, 9.098002, 23.12964, 60.14725", \
                            "0.7442516, 1.0255, 1.778816, 3.78471, 9.098001, 23.12964, 60.14725", \
                            "0.7442664, 1.025493, 1.778816, 3.78471, 9.098003, 23.12964, 60.14725", \
                            "0.7442465, 1.025478, 1.77881, 3.78471, 9.098, 23.12964, 60.14725", \
                            "0.7442715, 1.025496, 1.778816, 3.784709, 9.098003, 23.12964, 60.14725", \
                            "0.7442767, 1.025488, 1.778816, 3.784706, 9.098003, 23.12962, 60.14725");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("9.672275, 9.730241, 9.84385, 10.05221, 10.46742, 11.44971, 13.99991", \
                            "9.67873, 9.735903, 9.84951, 10.05787, 10.47307, 11.45537, 14.00562", \
                            "9.701561, 9.75975, 9.873363, 10.08172, 10.49692, 11.47922, 14.03", \
                            "9.750843, 9.809657, 9.923263, 10.13163, 10.54684, 11.52915, 14.07987", \
                            "9.858074, 9.916802, 10.03041, 10.23878, 10.65398, 11.63631, 14.18766", \
                            "10.0959, 10.1545, 10.26811, 10.47647, 10.89168, 11.87406, 14.42663", \
                            "10.64145, 10.70002, 10.81362, 11.02198, 11.43718, 12.41962, 14.9745");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.3178886, 0.3481423, 0.4167561, 0.5828234, 1.037341, 2.338776, 5.889575", \
                            "0.3178307, 0.3482227, 0.4168041, 0.5828633, 1.037353, 2.338775, 5.889579", \
                            "0.3178255, 0.3482169, 0.4167969, 0.5828561, 1.037348, 2.338773, 5.889579", \
                            "0.3178666, 0.3481899, 0.4167826, 0.5828479, 1.037354, 2.338777, 5.889575", \
                            "0.3178625, 0.3481721, 0.4167509, 0.5828379, 1.037338, 2.338767, 5.889577", \
                            "0.3178885, 0.3481998, 0.416791, 0.5828549, 1.037357, 2.338775, 5.889573", \
                            "0.31792, 0.348225, 0.4168079, 0.5828662, 1.037356, 2.33877, 5.889573");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("6.422159, 6.481044, 6.595497, 6.804861, 7.220932, 8.203286, 10.74288", \
                            "6.427549, 6.485464, 6.599922, 6.80929, 7.225367, 8.207724, 10.74741", \
                            "6.448172, 6.506531, 6.620993, 6.830362, 7.246439, 8.22881, 10.76867", \
                            "6.495219, 6.554459, 6.668921, 6.878291, 7.294368, 8.276772, 10.81722", \
                            "6.60209, 6.661408, 6.775873, 6.985238, 7.401311, 8.383781, 10.9254", \
                            "6.851489, 6.910614, 7.025071, 7.234438, 7.650514, 8.633104, 11.17719", \
                            "7.434572, 7.493701, 7.608161, 7.817531, 8.233608, 9.216337, 11.76484");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.321071, 0.3515302, 0.4201919, 0.5860982, 1.039907, 2.340318, 5.89084", \
                            "0.3211188, 0.3515083, 0.4201812, 0.5861039, 1.039923, 2.340313, 5.89084", \
                            "0.3210855, 0.3514429, 0.4201277, 0.5860849, 1.039932, 2.340314, 5.890839", \
                            "0.3210357, 0.351438, 0.4201302, 0.5860776, 1.039933, 2.340312, 5.890837", \
                            "0.3211124, 0.3514991, 0.4201527, 0.5861035, 1.039917, 2.340314, 5.890838", \
                            "0.3210861, 0.3515169, 0.4201866, 0.5861057, 1.039918, 2.340304, 5.890836", \
                            "0.3211271, 0.3514748, 0.4201546, 0.5860886, 1.039931, 2.340294, 5.890834");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("8.657375, 8.861931, 9.39385, 10.77798, 14.42199, 24.02654, 49.34147", \
                            "8.660436, 8.864873, 9.396751, 10.78089, 14.42488, 24.02944, 49.34317", \
                            "8.668373, 8.872596, 9.404477, 10.78863, 14.43263, 24.03719, 49.35212", \
                            "8.715897, 8.919915, 9.451797, 10.83594, 14.47993, 24.08747, 49.39941", \
                            "8.825317, 9.029907, 9.561838, 10.94597, 14.58997, 24.19451, 49.50949", \
                            "9.074247, 9.279147, 9.811042, 11.19519, 14.83917, 24.44373, 49.75866", \
                            "9.654904, 9.859481, 10.39143, 11.77559, 15.41958, 25.02412, 50.33905");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.7502069, 1.032464, 1.783074, 3.785427, 9.097009, 23.1296, 60.14725", \
                            "0.750285, 1.032395, 1.783061, 3.785422, 9.096997, 23.12961, 60.14725", \
                            "0.7502866, 1.032435, 1.783093, 3.785427, 9.097007, 23.12961, 60.14725", \
                            "0.7501764, 1.032399, 1.783067, 3.78543, 9.096998, 23.12961, 60.14725", \
                            "0.7500989, 1.032506, 1.78305, 3.785449, 9.097002, 23.12961, 60.14725", \
                            "0.7501443, 1.032458, 1.783071, 3.785462, 9.096995, 23.12961, 60.14725", \
                            "0.7501234, 1.032506, 1.783107, 3.785493, 9.097008, 23.12961, 60.14725");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("3.494081, 3.5529, 3.667396, 3.876788, 4.292861, 5.275665, 7.834395", \
                            "3.501196, 3.558925, 3.673411, 3.882802, 4.298874, 5.281684, 7.840408", \
                            "3.525582, 3.584162, 3.698655, 3.90804, 4.324106, 5.30692, 7.865646", \
                            "3.57954, 3.638838, 3.753331, 3.962713, 4.378778, 5.361592, 7.920318", \
                            "3.696608, 3.755949, 3.870442, 4.079823, 4.49589, 5.478701, 8.037429", \
                            "3.949901, 4.009059, 4.123547, 4.332937, 4.74901, 5.731816, 8.290544", \
                            "4.496452, 4.555532, 4.670025, 4.87942, 5.295493, 6.278299, 8.837024");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.3209923, 0.3513774, 0.4200278, 0.5860342, 1.039905, 2.340298, 5.890796", \
                            "0.320946, 0.3514315, 0.4200935, 0.5860406, 1.039891, 2.340292, 5.890794", \
                            "0.3209904, 0.3514299, 0.4200859, 0.5860292, 1.039886, 2.340297, 5.890795", \
                            "0.3209621, 0.3514289, 0.4200845, 0.5860315, 1.039885, 2.340297, 5.890796", \
                            "0.3210452, 0.3514224, 0.4200768, 0.5860383, 1.039886, 2.340298, 5.890797", \
                            "0.3210061, 0.351347, 0.4200334, 0.5860195, 1.039914, 2.340295, 5.890796", \
                            "0.3210341, 0.3513605, 0.420039, 0.5860103, 1.039913, 2.340293, 5.890795");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("8.49761, 8.70009, 9.21184, 10.53441, 13.94703, 22.77911, 45.68424", \
                            "8.50363, 8.706157, 9.217879, 10.54044, 13.95304, 22.78516, 45.69028", \
                            "8.5166, 8.718875, 9.230563, 10.55318, 13.96578, 22.79785, 45.70293", \
                            "8.566009, 8.768583, 9.28032, 10.60289, 14.0155, 22.84583, 45.75262", \
                            "8.672847, 8.875676, 9.387355, 10.70996, 14.12255, 22.95449, 45.85953", \
                            "8.911696, 9.114492, 9.626188, 10.94876, 14.36134, 23.19304, 46.09796", \
                            "9.461223, 9.663856, 10.17555, 11.49812, 14.9107, 23.74189, 46.64658");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.79729, 1.066582, 1.789384, 3.706537, 8.669439, 21.55088, 55.03457", \
                            "0.797211, 1.066622, 1.789438, 3.706532, 8.669456, 21.55088, 55.03457", \
                            "0.7971602, 1.066536, 1.78941, 3.706539, 8.669427, 21.55088, 55.03457", \
                            "0.7972861, 1.066605, 1.789416, 3.706534, 8.669445, 21.55088, 55.03457", \
                            "0.7972306, 1.066489, 1.789432, 3.706539, 8.669432, 21.55089, 55.03457", \
                            "0.7972411, 1.06661, 1.789457, 3.706535, 8.669456, 21.55089, 55.03457", \
                            "0.7971983, 1.06663, 1.789462, 3.706535, 8.66946, 21.55088, 55.03457");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("12.03796, 12.24105, 12.61568, 13.22447, 14.09634, 15.35152, 17.79975", \
                            "12.04296, 12.24609, 12.62076, 13.22953, 14.10142, 15.35657, 17.80479", \
                            "12.05469, 12.25762, 12.63222, 13.24101, 14.11288, 15.36808, 17.8163", \
                            "12.1026, 12.3058, 12.68047, 13.28923, 14.16112, 15.41584, 17.8645", \
                            "12.20926, 12.41259, 12.78718, 13.39598, 14.26784, 15.52302, 17.97129", \
                            "12.45223, 12.65546, 13.0301, 13.63892, 14.51079, 15.76595, 18.21418", \
                            "13.00742, 13.21056, 13.58524, 14.194, 15.06589, 16.32104, 18.76927");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("1.098854, 1.190354, 1.360739, 1.623806, 1.969946, 2.837191, 5.680172", \
                            "1.098797, 1.190395, 1.360748, 1.623857, 1.969927, 2.837251, 5.680171", \
                            "1.098801, 1.190312, 1.360713, 1.623766, 1.969967, 2.837207, 5.680176", \
                            "1.098827, 1.190394, 1.360752, 1.623852, 1.969912, 2.837242, 5.680169", \
                            "1.098838, 1.190273, 1.360687, 1.623733, 1.969976, 2.837234, 5.680174", \
                            "1.098833, 1.19036, 1.360697, 1.623851, 1.969961, 2.837294, 5.680174", \
                            "1.098844, 1.190395, 1.360746, 1.623859, 1.969934, 2.837258, 5.680171");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("5.231355, 5.43695, 5.956957, 7.300886, 10.77265, 19.67459, 42.56917", \
                            "5.236488, 5.442065, 5.962061, 7.306036, 10.77779, 19.67974, 42.57433", \
                            "5.248355, 5.45384, 5.973843, 7.317763, 10.78954, 19.69151, 42.58609", \
                            "5.297621, 5.503156, 6.023178, 7.367144, 10.83892, 19.74091, 42.63552", \
                            "5.406479, 5.612263, 6.132263, 7.476204, 10.94801, 19.85005, 42.74475", \
                            "5.657724, 5.863279, 6.383315, 7.727317, 11.19915, 20.10131, 42.99604", \
                            "6.242152, 6.447783, 6.967803, 8.311838, 11.7837, 20.68595, 43.58076");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.7971212, 1.074002, 1.812807, 3.765319, 8.811889, 21.63507, 55.02668", \
                            "0.7971003, 1.074037, 1.812846, 3.765315, 8.811882, 21.63507, 55.02668", \
                            "0.7971157, 1.074023, 1.812793, 3.765326, 8.811888, 21.63507, 55.02668", \
                            "0.7969438, 1.073976, 1.812826, 3.765305, 8.811903, 21.63507, 55.02668", \
                            "0.7970247, 1.074058, 1.812731, 3.765346, 8.811894, 21.63508, 55.02668", \
                            "0.7970308, 1.073964, 1.81282, 3.765297, 8.811927, 21.63509, 55.02668", \
                            "0.7970347, 1.073982, 1.812828, 3.765306, 8.811942, 21.63511, 55.02668");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("2.302836, 2.508844, 3.03023, 4.377067, 7.84952, 16.75027, 39.64003", \
                            "2.309966, 2.516003, 3.03734, 4.38417, 7.856646, 16.75745, 39.6472", \
                            "2.325471, 2.531397, 3.05277, 4.399559, 7.872095, 16.77297, 39.6627", \
                            "2.38119, 2.587175, 3.108524, 4.455247, 7.927979, 16.8291, 39.71879", \
                            "2.500448, 2.706486, 3.227752, 4.57443, 8.047348, 16.94896, 39.83871", \
                            "2.755663, 2.961758, 3.483032, 4.829657, 8.302577, 17.2048, 40.09483", \
                            "3.304139, 3.51028, 4.031617, 5.377967, 8.850366, 17.75294, 40.64385");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.7937411, 1.071602, 1.811945, 3.764989, 8.814442, 21.6383, 55.02672", \
                            "0.793764, 1.071668, 1.811958, 3.764981, 8.814448, 21.6383, 55.02672", \
                            "0.7937373, 1.071633, 1.811885, 3.764993, 8.814427, 21.63829, 55.02672", \
                            "0.793781, 1.071623, 1.811906, 3.764993, 8.814398, 21.63825, 55.02672", \
                            "0.7938046, 1.071691, 1.811968, 3.764984, 8.814372, 21.63818, 55.02672", \
                            "0.7937091, 1.071734, 1.811937, 3.764981, 8.814347, 21.63816, 55.02672", \
                            "0.7938025, 1.071771, 1.811959, 3.764987, 8.814411, 21.63824, 55.02672");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("6.542251, 6.712295, 7.040292, 7.617278, 8.590444, 9.777599, 12.08977", \
                            "6.545385, 6.715503, 7.043481, 7.620454, 8.593713, 9.780795, 12.09297", \
                            "6.558451, 6.728255, 7.056262, 7.633271, 8.606453, 9.793668, 12.10584", \
                            "6.595633, 6.765115, 7.093169, 7.670164, 8.643401, 9.830764, 12.14293", \
                            "6.708546, 6.878417, 7.206514, 7.783633, 8.756842, 9.944771, 12.25694", \
                            "6.957663, 7.127994, 7.456109, 8.033291, 9.006632, 10.1953, 12.50746", \
                            "7.53905, 7.709117, 8.037211, 8.614317, 9.587726, 10.77728, 13.08942");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.9169142, 1.007959, 1.201069, 1.589536, 2.030287, 2.640926, 5.434529", \
                            "0.9168802, 1.008059, 1.201167, 1.589663, 2.030356, 2.640946, 5.434529", \
                            "0.916923, 1.008029, 1.201126, 1.589571, 2.030373, 2.641014, 5.434524", \
                            "0.9167245, 1.008003, 1.201101, 1.589566, 2.030573, 2.641263, 5.434543", \
                            "0.9169841, 1.008031, 1.201068, 1.589288, 2.0309, 2.641824, 5.434603", \
                            "0.9170184, 1.008201, 1.201188, 1.58922, 2.031583, 2.6427, 5.434673", \
                            "0.9171319, 1.008106, 1.201099, 1.589083, 2.032312, 2.643658, 5.434735");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.001214572778;
            rise_capacitance : 0.001222555556;
            fall_capacitance : 0.00120659;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("2.274025753, 2.186084913, 1.966195513, 1.811050398, 1.783460177", \
                            "2.35890475, 2.270445822, 2.050496383, 1.895908179, 1.870728148", \
                            "2.626692316, 2.537938845, 2.318843343, 2.163951854, 2.140283631", \
                            "2.87412502, 2.785992671, 2.565616298, 2.410777345, 2.384409468", \
                            "3.286480003, 3.197899097, 2.976794355, 2.820977775, 2.789021386");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-1.598473968, -1.51230623, -1.340694918, -1.330220739, -1.46791937", \
                            "-1.684380136, -1.598187247, -1.42619483, -1.41783822, -1.561283571", \
                            "-1.950689649, -1.865346977, -1.694113954, -1.686834558, -1.835750421", \
                            "-2.19465397, -2.108925299, -1.937575119, -1.929249601, -2.075450547", \
                            "-2.599177521, -2.512876705, -2.342079616, -2.331101118, -2.466778488");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00313991;
            rise_capacitance : 0.003149122222;
            fall_capacitance : 0.003130697778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.4156032316, 0.5048929884, 0.7867258322, 1.046099505, 1.472507643", \
                            "0.3364910044, 0.4245570095, 0.7078161392, 0.9668879058, 1.392734044", \
                            "0.06773257362, 0.1567325736, 0.4384825736, 0.6981464727, 1.123852193", \
                            "-0.1929425933, -0.1039425933, 0.1793074067, 0.4385574067, 0.8637525175", \
                            "-0.653381543, -0.5635415808, -0.2793493227, -0.01859932268, 0.4064006773");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("3.038672808, 2.946088246, 2.676221959, 2.430553147, 2.018023716", \
                            "3.113156313, 3.021950561, 2.750447191, 2.505485488, 2.09345057", \
                            "3.357085137, 3.26463416, 2.994919267, 2.749242296, 2.337392913", \
                            "3.59282856, 3.500902673, 3.230813502, 2.985347398, 2.573112903", \
                            "4.004155676, 3.912654462, 3.642131087, 3.397425405, 2.985023082");
                }
            }
        }
    }
}
