library ("cellar_watch__dfbbp_1__tt_025C_1v80") {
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
            capacitance : 0.001818243056;
            rise_capacitance : 0.001936538889;
            fall_capacitance : 0.001699947222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001630725833;
            rise_capacitance : 0.001734738889;
            fall_capacitance : 0.001526712778;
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
                    values ("0.5020125, 0.5093651, 0.5267247, 0.5699091, 0.6818209, 0.9745098, 1.744641", \
                            "0.5067494, 0.5140961, 0.5314564, 0.5746402, 0.6865521, 0.979241, 1.749372", \
                            "0.5176729, 0.5250172, 0.5423776, 0.5855611, 0.6974732, 0.9901622, 1.760294", \
                            "0.5427247, 0.550069, 0.5674294, 0.610613, 0.722525, 1.015214, 1.785345", \
                            "0.5878207, 0.5951634, 0.6125238, 0.6557074, 0.7676194, 1.060308, 1.83044", \
                            "0.6483062, 0.655651, 0.6730115, 0.7161951, 0.8281071, 1.120796, 1.890928", \
                            "0.7155119, 0.7228559, 0.7402159, 0.7833999, 0.8953117, 1.188001, 1.958133");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.02673247, 0.03404305, 0.05465259, 0.1128216, 0.2699711, 0.6855716, 1.782576", \
                            "0.02673691, 0.0340414, 0.05465088, 0.1128216, 0.2699713, 0.6855716, 1.782576", \
                            "0.02673442, 0.03403891, 0.05465353, 0.1128209, 0.2699715, 0.6855717, 1.782576", \
                            "0.0267306, 0.03403936, 0.05465328, 0.1128211, 0.2699714, 0.6855716, 1.782576", \
                            "0.0267286, 0.03403973, 0.05465308, 0.1128212, 0.2699714, 0.6855717, 1.782576", \
                            "0.02673262, 0.03404017, 0.05465286, 0.1128212, 0.2699714, 0.6855717, 1.782577", \
                            "0.0267328, 0.03404139, 0.05465124, 0.1128217, 0.269971, 0.6855717, 1.782576");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.4079608, 0.4134415, 0.4249277, 0.4483075, 0.4996307, 0.6275796, 0.9635867", \
                            "0.4127204, 0.4181933, 0.4296791, 0.453059, 0.5043822, 0.6323313, 0.9683391", \
                            "0.4236629, 0.4291362, 0.4406209, 0.4640012, 0.5153244, 0.6432739, 0.9792865", \
                            "0.4486018, 0.4540756, 0.4655598, 0.4889402, 0.5402633, 0.6682133, 1.004231", \
                            "0.4937195, 0.4991913, 0.5106757, 0.5340562, 0.5853794, 0.7133298, 1.049357", \
                            "0.5557262, 0.5611983, 0.572685, 0.5960658, 0.6473896, 0.7753401, 1.111368", \
                            "0.6272088, 0.6326822, 0.6441697, 0.6675521, 0.7188774, 0.8468284, 1.182778");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.01980858, 0.02348354, 0.03235678, 0.054484, 0.113935, 0.2786335, 0.720063", \
                            "0.01981077, 0.02348505, 0.03235973, 0.05448714, 0.1139346, 0.2786334, 0.7200631", \
                            "0.01980732, 0.02348216, 0.03235937, 0.05448866, 0.1139338, 0.2786333, 0.7200631", \
                            "0.01980432, 0.02347876, 0.03235799, 0.05448893, 0.1139332, 0.2786332, 0.7200631", \
                            "0.01980469, 0.02348088, 0.03235914, 0.05448918, 0.1139336, 0.2786333, 0.7200631", \
                            "0.01980578, 0.02348543, 0.03235946, 0.05448739, 0.1139358, 0.2786336, 0.720063", \
                            "0.01982016, 0.02349373, 0.03236776, 0.0544936, 0.1139373, 0.2786339, 0.7200631");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.3055668, 0.3110722, 0.3226021, 0.3460365, 0.3973993, 0.5253466, 0.8341771", \
                            "0.3109099, 0.3164145, 0.3279428, 0.3513782, 0.4027408, 0.5306884, 0.8412868", \
                            "0.3239583, 0.3294596, 0.3409882, 0.3644235, 0.4157862, 0.5437343, 0.8580132", \
                            "0.3554986, 0.360998, 0.3725276, 0.3959623, 0.4473251, 0.5752738, 0.8961922", \
                            "0.4286436, 0.4341421, 0.4456704, 0.4691063, 0.5204695, 0.6484187, 0.9779695", \
                            "0.5691285, 0.5746356, 0.5861767, 0.6096293, 0.661007, 0.7889624, 1.124059", \
                            "0.801042, 0.8065796, 0.8181677, 0.8416784, 0.8931067, 1.021085, 1.35712");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.01992174, 0.02360659, 0.03248441, 0.05460967, 0.1140021, 0.2787162, 0.7201759", \
                            "0.01992299, 0.02360128, 0.03248158, 0.05460928, 0.1140018, 0.2787158, 0.7201749", \
                            "0.01992347, 0.0236019, 0.0324825, 0.05460808, 0.1140015, 0.2787156, 0.7201725", \
                            "0.01991682, 0.02360539, 0.03248288, 0.05460822, 0.1140015, 0.2787159, 0.7201687", \
                            "0.0199285, 0.02360524, 0.03248585, 0.05461234, 0.1140026, 0.2787162, 0.7201637", \
                            "0.01998098, 0.02365929, 0.03253561, 0.05464995, 0.1140246, 0.2787224, 0.7201599", \
                            "0.02019087, 0.02386764, 0.03272328, 0.05479285, 0.1141035, 0.2787487, 0.7201591");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.305648, 0.3131521, 0.3306478, 0.3739072, 0.4858055, 0.7784609, 1.548632", \
                            "0.310959, 0.3184514, 0.3359464, 0.379206, 0.4911045, 0.78376, 1.553928", \
                            "0.3239317, 0.3314212, 0.3489159, 0.392176, 0.5040738, 0.7967296, 1.566901", \
                            "0.3553796, 0.3628672, 0.3803614, 0.4236217, 0.5355197, 0.8281749, 1.598345", \
                            "0.4305359, 0.4380225, 0.4555186, 0.4987785, 0.610673, 0.9033257, 1.673499", \
                            "0.6045139, 0.6120204, 0.6295243, 0.672754, 0.7846135, 1.077281, 1.847492", \
                            "0.9307299, 0.9389693, 0.9571381, 1.000419, 1.112175, 1.404859, 2.175182");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.02775741, 0.03489692, 0.0552417, 0.1131174, 0.269984, 0.6855074, 1.782572", \
                            "0.02774165, 0.0349018, 0.05524072, 0.1131166, 0.2699849, 0.6855074, 1.782572", \
                            "0.02774311, 0.03490612, 0.0552358, 0.1131167, 0.2699854, 0.6855076, 1.782572", \
                            "0.02775968, 0.03490694, 0.05523792, 0.1131161, 0.2699854, 0.6855073, 1.782572", \
                            "0.02775855, 0.03490537, 0.05523566, 0.1131162, 0.269984, 0.6855072, 1.782572", \
                            "0.02794267, 0.03506936, 0.05533401, 0.1131407, 0.269982, 0.6855068, 1.782572", \
                            "0.03259916, 0.03910986, 0.05786978, 0.1140297, 0.2702121, 0.6855364, 1.782573");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.2024197, 0.2079194, 0.2194396, 0.2428638, 0.2942183, 0.4221608, 0.7582125", \
                            "0.207456, 0.2129528, 0.2244734, 0.2478974, 0.2992519, 0.4271943, 0.7632461", \
                            "0.2177531, 0.2232454, 0.2347667, 0.2581907, 0.3095453, 0.4374877, 0.7735394", \
                            "0.2394472, 0.2449409, 0.2564615, 0.279887, 0.3312417, 0.4591845, 0.795236", \
                            "0.2875033, 0.2930048, 0.3045367, 0.3279776, 0.3793477, 0.5072995, 0.8433516", \
                            "0.3688423, 0.3745006, 0.3862692, 0.4099987, 0.4615967, 0.5896243, 0.9256751", \
                            "0.4716939, 0.4777971, 0.490239, 0.5147195, 0.5668941, 0.6950858, 1.031147");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467");
                    values ("0.01988495, 0.02357177, 0.03245376, 0.0545856, 0.1139874, 0.2787087, 0.7201617", \
                            "0.0198906, 0.02357225, 0.03245356, 0.05458517, 0.1139873, 0.2787087, 0.7201616", \
                            "0.01989333, 0.02357219, 0.03245268, 0.05458412, 0.1139871, 0.2787089, 0.7201616", \
                            "0.01989448, 0.02357066, 0.03245399, 0.054587, 0.1139884, 0.2787093, 0.7201617", \
                            "0.01996834, 0.02364661, 0.03251807, 0.05462976, 0.1140063, 0.2787144, 0.7201601", \
                            "0.02096027, 0.02461687, 0.03339061, 0.05529519, 0.1143638, 0.2788162, 0.720166", \
                            "0.02357446, 0.02720888, 0.03572744, 0.05707708, 0.1153471, 0.2790939, 0.7202158");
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
                    values ("0.3482595, 0.3575824, 0.3781472, 0.4234525, 0.530875, 0.8004432, 1.497536", \
                            "0.3530638, 0.3623791, 0.3829435, 0.428249, 0.535671, 0.8052394, 1.502327", \
                            "0.3640269, 0.3733395, 0.3939043, 0.4392098, 0.5466321, 0.8162003, 1.51328", \
                            "0.3889708, 0.3982837, 0.4188484, 0.4641542, 0.571576, 0.8411442, 1.538201", \
                            "0.4340929, 0.4434045, 0.4639703, 0.5092767, 0.6166982, 0.886267, 1.583299", \
                            "0.4960904, 0.5054034, 0.5259743, 0.5712833, 0.6787046, 0.9482766, 1.645239", \
                            "0.5675467, 0.576868, 0.5974486, 0.6427658, 0.7501845, 1.019761, 1.716714");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.03603036, 0.04425695, 0.06470026, 0.1181081, 0.2607998, 0.6394673, 1.631325", \
                            "0.03603141, 0.0442592, 0.06468824, 0.1181066, 0.2607994, 0.639468, 1.631325", \
                            "0.0360104, 0.04425633, 0.06469833, 0.1181088, 0.2607997, 0.6394677, 1.631325", \
                            "0.03601155, 0.04426047, 0.06468792, 0.1181082, 0.2607987, 0.6394675, 1.631325", \
                            "0.036023, 0.04426391, 0.06469402, 0.118111, 0.2607998, 0.639468, 1.631325", \
                            "0.0360506, 0.04427208, 0.06471151, 0.1181232, 0.2608082, 0.6394701, 1.631325", \
                            "0.03608713, 0.04433018, 0.06475736, 0.1181548, 0.2608232, 0.6394715, 1.631325");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.4245164, 0.4339917, 0.4532294, 0.4893827, 0.5563336, 0.6879516, 0.9952191", \
                            "0.4292983, 0.4387663, 0.4580068, 0.4941587, 0.561109, 0.6927269, 0.999992", \
                            "0.4402408, 0.4497065, 0.468945, 0.5050981, 0.5720488, 0.7036668, 1.010935", \
                            "0.4653021, 0.4747645, 0.4940043, 0.5301567, 0.5971072, 0.7287253, 1.035991", \
                            "0.5104023, 0.5198649, 0.5391044, 0.5752565, 0.642207, 0.7738252, 1.081092", \
                            "0.5708877, 0.5803517, 0.5995906, 0.6357428, 0.7026935, 0.834312, 1.14158", \
                            "0.6380918, 0.6475549, 0.6667917, 0.702943, 0.7698938, 0.9015118, 1.208781");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.03974805, 0.04549568, 0.05772902, 0.08422048, 0.1405626, 0.2792898, 0.6643543", \
                            "0.03974314, 0.04550116, 0.0577376, 0.08421687, 0.1405629, 0.2792887, 0.6643551", \
                            "0.0397387, 0.04549556, 0.05773254, 0.08421876, 0.1405631, 0.2792898, 0.6643547", \
                            "0.03974687, 0.04549977, 0.05773673, 0.08421633, 0.1405638, 0.2792898, 0.6643542", \
                            "0.03974008, 0.04549949, 0.0577366, 0.08421655, 0.1405639, 0.2792898, 0.6643547", \
                            "0.03974018, 0.04549911, 0.05773536, 0.08421681, 0.1405646, 0.2792902, 0.6643552", \
                            "0.03974947, 0.04550251, 0.05773646, 0.084223, 0.1405602, 0.2792902, 0.664356");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.245761, 0.255028, 0.2756575, 0.3215897, 0.4313662, 0.7056948, 1.402923", \
                            "0.2511486, 0.2604127, 0.281042, 0.3269742, 0.4367508, 0.7110796, 1.408304", \
                            "0.2642198, 0.2734798, 0.2941088, 0.3400411, 0.4498185, 0.7241478, 1.421374", \
                            "0.2957724, 0.3050296, 0.3256589, 0.3715904, 0.4813669, 0.7557001, 1.452923", \
                            "0.3689164, 0.3781748, 0.3988054, 0.4447339, 0.5545019, 0.8288435, 1.526076", \
                            "0.5092127, 0.5185248, 0.5392313, 0.5852362, 0.6950501, 0.969382, 1.666673", \
                            "0.740232, 0.7497856, 0.7708559, 0.8172554, 0.9274156, 1.201681, 1.899062");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819");
                    values ("0.03559048, 0.04396538, 0.06492929, 0.1197688, 0.2664345, 0.644779, 1.631505", \
                            "0.03559262, 0.04396718, 0.06492879, 0.1197671, 0.2664346, 0.6447796, 1.631505", \
                            "0.03557707, 0.04395734, 0.06492426, 0.1197696, 0.2664327, 0.6447801, 1.631505", \
                            "0.03559099, 0.0439508, 0.06492519, 0.1197711, 0.2664329, 0.6447815, 1.631505", \
                            "0.0356022, 0.0439783, 0.06494232, 0.1197815, 0.2664385, 0.6447806, 1.631504", \
                            "0.0360428, 0.04441236, 0.06533797, 0.1201118, 0.2665861, 0.6447404, 1.63149", \
                            "0.03778297, 0.0460459, 0.06680289, 0.121297, 0.2672149, 0.6446818, 1.631457");
                }
            }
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
                fall_constraint ("constraint_5_0_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.2331132813, 0.2673632812, 0.5311132813, 0.722397049, 0.980879743");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.1311279297, 0.1081279297, 0.1361279297, 0.1898779297, 0.2961279297", \
                            "0.1681279297, 0.1446279297, 0.1636279297, 0.2106279297, 0.3033779297", \
                            "0.2668779297, 0.2398779297, 0.2278779297, 0.2508779297, 0.3121279297", \
                            "0.3301279297, 0.3002100861, 0.2802100861, 0.2882100861, 0.3344600861", \
                            "0.4008295094, 0.3682621117, 0.3406424534, 0.3433037225, 0.3679786776");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.09859619141, -0.08259619141, -0.08759619141, -0.1030961914, -0.1388461914", \
                            "-0.1358461914, -0.1188461914, -0.1228461914, -0.1378461914, -0.1735961914", \
                            "-0.2333461914, -0.2088461914, -0.1998461914, -0.2118461914, -0.2453461914", \
                            "-0.2915961914, -0.2635961914, -0.2470961914, -0.2550961914, -0.2850961914", \
                            "-0.3538461914, -0.3228846497, -0.2996773155, -0.3026773155, -0.3286773155");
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
            timing () {
                related_pin : "RESET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.1311279297, 0.1683779297, 0.2671279297, 0.3298779297, 0.4007501411", \
                            "0.1080146865, 0.1445146865, 0.2395146865, 0.3000146865, 0.3687646865", \
                            "0.1132222826, 0.1482222826, 0.2282222826, 0.2804722826, 0.3409722826", \
                            "0.1294629136, 0.1644629136, 0.2399629136, 0.2884629136, 0.3437129136", \
                            "0.1659488911, 0.2016988911, 0.2741988911, 0.3181988911, 0.3681988911");
                }
            }
            timing () {
                related_pin : "SET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                fall_constraint ("constraint_5_0_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.260626709, 0.339126709, 0.7179948292, 0.9875233568, 1.348393709");
                }
            }
        }
    }
}
