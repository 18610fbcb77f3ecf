library ("cellar_watch__tt_025C_0v90") {
    /* cellar-watch characterisation conditions at tt_025C_0v90
     * supply = 0.9 V
     * temperature = 25 C
     * constraint_load = Q 0.0005 pF
     * window = 45.254834 ns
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
            capacitance : 0.001342783333;
            rise_capacitance : 0.001351433333;
            fall_capacitance : 0.001334133333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001331326667;
            rise_capacitance : 0.001343711111;
            fall_capacitance : 0.001318942222;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.2827404344, -0.3624491671, -0.6166650707, -0.8597588324, -1.277191904", \
                            "-0.1971406639, -0.2778515623, -0.5321191675, -0.7760572131, -1.194180951", \
                            "0.04644804449, -0.03121707483, -0.2878289708, -0.5358126325, -0.9588385898", \
                            "0.2616954999, 0.1840095951, -0.06937100792, -0.317018107, -0.7423098037", \
                            "0.6074149077, 0.5291354077, 0.2760050849, 0.0316819, -0.3912177936");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("-0.6083412769, -0.6663488533, -0.9124637632, -1.159572169, -1.594763945", \
                            "-0.5345010958, -0.5927966581, -0.8384472288, -1.085889941, -1.519866665", \
                            "-0.30965363, -0.3618342764, -0.6055338601, -0.8511723688, -1.284687802", \
                            "-0.1155168147, -0.167477483, -0.397038322, -0.6393324592, -1.072049972", \
                            "0.2202152486, 0.1646199046, -0.07314888862, -0.3098644366, -0.7309171947");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("1.896227412, 1.977264759, 2.233172695, 2.476399372, 2.891132904", \
                            "1.808279681, 1.888795727, 2.145554819, 2.388109518, 2.803168471", \
                            "1.540878688, 1.621514194, 1.877446439, 2.121018416, 2.53585523", \
                            "1.308834033, 1.390494381, 1.646823449, 1.889813787, 2.304631341", \
                            "0.9397430519, 1.023178849, 1.293113987, 1.541788073, 1.956893943");
                }
                fall_constraint ("vio_5_5_1") {
                    index_1 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    index_2 ("0.01, 0.122474, 0.5, 0.8660254, 1.5");
                    values ("6.451009898, 6.509621892, 6.756636598, 7.004462556, 7.440122266", \
                            "6.373057871, 6.429254192, 6.678994402, 6.926052433, 7.362768467", \
                            "6.13237345, 6.189671934, 6.438078264, 6.686074788, 7.121325388", \
                            "5.900092616, 5.956591852, 6.205384257, 6.453285654, 6.888650756", \
                            "5.479494986, 5.537365296, 5.785549211, 6.033276945, 6.468576924");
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
                    values ("6.65055, 6.853344, 7.375868, 8.732754, 12.27471, 21.54025, 45.79671", \
                            "6.657588, 6.860499, 7.383033, 8.739934, 12.28188, 21.54743, 45.80389", \
                            "6.676261, 6.878365, 7.400887, 8.757775, 12.29973, 21.56527, 45.82175", \
                            "6.723529, 6.926583, 7.449103, 8.806, 12.34795, 21.61349, 45.86995", \
                            "6.833514, 7.036136, 7.55866, 8.915562, 12.45751, 21.72305, 45.97954", \
                            "7.088117, 7.290789, 7.813303, 9.170186, 12.71212, 21.97766, 46.2341", \
                            "7.681568, 7.884214, 8.406719, 9.763577, 13.30549, 22.57096, 46.82738");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.7384482, 1.017448, 1.758117, 3.719587, 8.878379, 22.41054, 57.87888", \
                            "0.7384446, 1.017434, 1.758109, 3.719577, 8.878377, 22.41054, 57.87888", \
                            "0.7384372, 1.017452, 1.758118, 3.719589, 8.878379, 22.41054, 57.87888", \
                            "0.7383939, 1.017458, 1.758105, 3.719583, 8.878376, 22.41054, 57.87888", \
                            "0.7384149, 1.017442, 1.758107, 3.719578, 8.878375, 22.41054, 57.87888", \
                            "0.7384314, 1.01747, 1.758115, 3.719585, 8.878375, 22.41054, 57.87889", \
                            "0.7384291, 1.017473, 1.758126, 3.719593, 8.878378, 22.41054, 57.87889");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("6.826501, 6.905326, 7.052098, 7.2995, 7.739892, 8.700204, 11.15192", \
                            "6.833535, 6.912765, 7.059563, 7.306947, 7.747326, 8.707645, 11.15936", \
                            "6.852686, 6.931129, 7.077902, 7.325305, 7.765697, 8.726009, 11.17771", \
                            "6.90002, 6.979949, 7.126722, 7.374095, 7.814506, 8.774813, 11.22653", \
                            "7.006171, 7.085688, 7.232487, 7.479888, 7.920275, 8.880585, 11.33224", \
                            "7.24402, 7.32343, 7.470199, 7.717597, 8.158002, 9.118311, 11.56998", \
                            "7.792895, 7.872295, 8.01908, 8.266493, 8.706902, 9.667211, 12.11883");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.4030066, 0.438726, 0.5084602, 0.6602118, 1.067287, 2.275126, 5.656154", \
                            "0.4030217, 0.4387004, 0.5084619, 0.6602381, 1.067278, 2.275129, 5.656149", \
                            "0.4029995, 0.4387298, 0.508464, 0.660213, 1.067288, 2.275126, 5.656154", \
                            "0.4029183, 0.4386696, 0.5085288, 0.6601655, 1.067222, 2.275107, 5.656154", \
                            "0.4029459, 0.4387452, 0.5084551, 0.6602547, 1.067291, 2.275132, 5.656149", \
                            "0.4030534, 0.4387316, 0.5085725, 0.6601883, 1.067252, 2.27511, 5.656154", \
                            "0.4031531, 0.4387978, 0.5086249, 0.6602247, 1.067271, 2.275112, 5.656154");
                }
            }
        }
    }
}
