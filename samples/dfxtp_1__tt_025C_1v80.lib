library ("cellar_watch__dfxtp_1__tt_025C_1v80") {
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
            capacitance : 0.001809266944;
            rise_capacitance : 0.001924111111;
            fall_capacitance : 0.001694422778;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001679970278;
            rise_capacitance : 0.001771822222;
            fall_capacitance : 0.001588118333;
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
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2718566, 0.2790788, 0.2962086, 0.3385728, 0.4472954, 0.7295123, 1.46748", \
                            "0.2766256, 0.2838428, 0.3009721, 0.3433366, 0.4520592, 0.734276, 1.472241", \
                            "0.2876624, 0.2948775, 0.3120075, 0.3543714, 0.4630941, 0.7453111, 1.48327", \
                            "0.3129084, 0.3201249, 0.3372547, 0.3796188, 0.488341, 0.7705585, 1.508501", \
                            "0.3585228, 0.3657382, 0.3828683, 0.4252312, 0.5339513, 0.8161703, 1.554096", \
                            "0.421156, 0.4283776, 0.4455113, 0.4878696, 0.596586, 0.8788124, 1.616677", \
                            "0.4939263, 0.5011454, 0.5182864, 0.560634, 0.6693437, 0.9515863, 1.689461");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02556542, 0.03313241, 0.05380872, 0.1108365, 0.2633305, 0.6640987, 1.715194", \
                            "0.02556686, 0.03313297, 0.05380884, 0.110836, 0.2633304, 0.6640995, 1.715194", \
                            "0.02556859, 0.03313148, 0.0538084, 0.1108366, 0.2633308, 0.6641002, 1.715194", \
                            "0.02556486, 0.03313656, 0.05381116, 0.1108367, 0.2633308, 0.6640829, 1.715194", \
                            "0.02557745, 0.03314136, 0.05381439, 0.110838, 0.2633308, 0.6640936, 1.715194", \
                            "0.02561985, 0.0331752, 0.05383575, 0.1108469, 0.263334, 0.6640946, 1.715194", \
                            "0.02573096, 0.0332638, 0.05388974, 0.1108651, 0.2633398, 0.6640951, 1.715194");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2869597, 0.2922596, 0.3033539, 0.3259349, 0.375555, 0.4988427, 0.8206912", \
                            "0.2916808, 0.2969758, 0.3080702, 0.3306508, 0.3802709, 0.5035587, 0.8254072", \
                            "0.3025378, 0.3078326, 0.3189264, 0.3415073, 0.3911274, 0.5144153, 0.8362692", \
                            "0.3272965, 0.3325915, 0.3436853, 0.3662662, 0.4158862, 0.5391743, 0.8610373", \
                            "0.3715838, 0.3768778, 0.387973, 0.4105543, 0.4601743, 0.5834624, 0.9053364", \
                            "0.4315915, 0.4368875, 0.4479836, 0.4705654, 0.5201858, 0.6434745, 0.964657", \
                            "0.4991456, 0.5044457, 0.5155444, 0.53813, 0.5877529, 0.7110417, 1.03291");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01826145, 0.02194541, 0.03072473, 0.05244672, 0.1102571, 0.269125, 0.6921033", \
                            "0.0182613, 0.02193899, 0.03072356, 0.05244726, 0.1102564, 0.2691247, 0.6921032", \
                            "0.01826535, 0.02194586, 0.0307274, 0.0524481, 0.1102577, 0.2691251, 0.6921032", \
                            "0.01826217, 0.02194555, 0.03072751, 0.05244802, 0.1102577, 0.2691251, 0.6921033", \
                            "0.01826661, 0.02194551, 0.03072623, 0.05244638, 0.1102573, 0.269125, 0.6921033", \
                            "0.01826166, 0.02194588, 0.03072929, 0.05245016, 0.1102595, 0.2691259, 0.6921034", \
                            "0.01827789, 0.02196502, 0.03074067, 0.05245689, 0.1102624, 0.2691263, 0.6921036");
                }
            }
        }
    }
}
