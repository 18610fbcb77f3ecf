library ("cellar_watch__tt_025C_1v80") {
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
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
    }
    lu_table_template ("vio_5_5_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
        index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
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
            capacitance : 0.001808861667;
            rise_capacitance : 0.0019233;
            fall_capacitance : 0.001694423333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001680170278;
            rise_capacitance : 0.001772222222;
            fall_capacitance : 0.001588118333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.03153076172, -0.06808228353, -0.1258951823, -0.1502390037, -0.164453125", \
                            "-0.004370032552, -0.04081828125, -0.09639174316, -0.1199388197, -0.1345496667", \
                            "0.02449544271, -0.009496816406, -0.06427001953, -0.08728156535, -0.1013590495", \
                            "0.0314058186, -0.001880674967, -0.05614060181, -0.07881749927, -0.09379238106", \
                            "0.02545572917, -0.007189814453, -0.06097412109, -0.08385838306, -0.09857177734");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.03303222656, -0.0834747998, -0.2365030924, -0.3471658252, -0.4984985352", \
                            "-0.000546254069, -0.04910949463, -0.2031786743, -0.317558222, -0.4766399959", \
                            "0.06788736979, 0.01503662598, -0.1400756836, -0.2569569284, -0.4236043294", \
                            "0.1010079031, 0.04889754915, -0.1072909279, -0.2248616891, -0.3932065206", \
                            "0.1294921875, 0.07848880778, -0.07602945964, -0.1938661544, -0.3629760742");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.0733215332, 0.1107077132, 0.1836720785, 0.2211685731, 0.2548166911", \
                            "0.03577964152, 0.07334534912, 0.1426975806, 0.1783546178, 0.2101788912", \
                            "0.0006998697917, 0.03640446289, 0.09832763672, 0.1286530273, 0.1546681722", \
                            "-0.008063656128, 0.02632944954, 0.08732982503, 0.115714907, 0.1396578861", \
                            "-0.005533854167, 0.02816010661, 0.08675638835, 0.114065435, 0.1362609863");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("0.1146118164, 0.1648775301, 0.3360951742, 0.4743602008, 0.6678766886", \
                            "0.0775680778, 0.1278760217, 0.2986254004, 0.4347005407, 0.6270190352", \
                            "0.008573404948, 0.05895940186, 0.2252197266, 0.3596000492, 0.5526936849", \
                            "-0.02843499792, 0.02350843709, 0.1883829083, 0.3214517617, 0.5137967248", \
                            "-0.06197916667, -0.009586419271, 0.1533762614, 0.2858398648, 0.4763336182");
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
                    values ("0.2718572, 0.2790794, 0.2962092, 0.3385728, 0.447296, 0.7295129, 1.46748", \
                            "0.2766265, 0.2838437, 0.300973, 0.3433369, 0.45206, 0.7342769, 1.472242", \
                            "0.2876634, 0.2948796, 0.3120096, 0.3543729, 0.4630962, 0.7453132, 1.483272", \
                            "0.3129083, 0.3201243, 0.337254, 0.3796177, 0.4883405, 0.770558, 1.5085", \
                            "0.3585195, 0.3657352, 0.3828652, 0.4252275, 0.5339482, 0.8161672, 1.554093", \
                            "0.4211672, 0.4283903, 0.4455219, 0.4878795, 0.596597, 0.8788191, 1.616682", \
                            "0.4939342, 0.5011715, 0.5183107, 0.5606571, 0.6693684, 0.951607, 1.689479");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02556525, 0.03313242, 0.05380872, 0.1108349, 0.2633305, 0.6640986, 1.715194", \
                            "0.02556676, 0.03313299, 0.05380885, 0.1108344, 0.2633303, 0.6640995, 1.715194", \
                            "0.02556866, 0.03313158, 0.05380846, 0.1108349, 0.2633307, 0.6641002, 1.715194", \
                            "0.0255649, 0.03313736, 0.05381164, 0.1108353, 0.2633306, 0.6640829, 1.715194", \
                            "0.02557757, 0.03314139, 0.05381441, 0.1108364, 0.2633308, 0.6640936, 1.715194", \
                            "0.02561981, 0.03317924, 0.05383275, 0.1108442, 0.2633334, 0.6640946, 1.715194", \
                            "0.02572811, 0.03326614, 0.05388474, 0.1108637, 0.2633394, 0.6640947, 1.715194");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2869751, 0.2922736, 0.3033677, 0.3259486, 0.3755682, 0.4988552, 0.8207034", \
                            "0.291697, 0.2969899, 0.3080843, 0.3306649, 0.3802844, 0.5035715, 0.8254196", \
                            "0.3025534, 0.3078461, 0.3189399, 0.3415208, 0.3911403, 0.5144276, 0.8362812", \
                            "0.3273113, 0.3326053, 0.343699, 0.3662798, 0.4158992, 0.5391867, 0.8610494", \
                            "0.3715971, 0.3768913, 0.3879863, 0.4105675, 0.460187, 0.5834744, 0.905348", \
                            "0.4315973, 0.4368897, 0.4479858, 0.470568, 0.5201879, 0.6434761, 0.9646589", \
                            "0.4991473, 0.5044485, 0.5155472, 0.5381327, 0.5877548, 0.7110431, 1.032911");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01826147, 0.02194514, 0.03072476, 0.05244543, 0.1102561, 0.2691248, 0.6921033", \
                            "0.0182614, 0.02193848, 0.03072338, 0.05244603, 0.1102553, 0.2691245, 0.6921032", \
                            "0.01826526, 0.02194613, 0.03072746, 0.05244697, 0.1102567, 0.2691249, 0.6921032", \
                            "0.01826177, 0.02194411, 0.03072698, 0.05244645, 0.1102565, 0.2691249, 0.6921032", \
                            "0.01826634, 0.02194502, 0.03072613, 0.05244518, 0.1102562, 0.2691248, 0.6921033", \
                            "0.01826591, 0.02194768, 0.03072882, 0.0524477, 0.1102575, 0.2691255, 0.6921034", \
                            "0.0182764, 0.02196428, 0.0307389, 0.05245494, 0.1102607, 0.2691262, 0.6921033");
                }
            }
        }
    }
}
