library ("cellar_watch__dfrtp_4__tt_025C_1v80") {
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
            capacitance : 0.001825614444;
            rise_capacitance : 0.001942977778;
            fall_capacitance : 0.001708251111;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001979323611;
            rise_capacitance : 0.00208555;
            fall_capacitance : 0.001873097222;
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
                    values ("0.3703806, 0.3758662, 0.3904294, 0.4246949, 0.505295, 0.7280892, 1.428159", \
                            "0.3752084, 0.3806882, 0.3952515, 0.4295171, 0.5101172, 0.7329114, 1.43298", \
                            "0.3862902, 0.3917684, 0.4063318, 0.4405977, 0.521198, 0.7439922, 1.443953", \
                            "0.411649, 0.4171263, 0.4316903, 0.4659572, 0.5465579, 0.769352, 1.469313", \
                            "0.4580079, 0.4634832, 0.4780479, 0.512316, 0.5929172, 0.8157113, 1.515673", \
                            "0.5213308, 0.5268066, 0.5413742, 0.5756451, 0.6562485, 0.8790434, 1.578987", \
                            "0.5942926, 0.599773, 0.6143475, 0.6486293, 0.7292369, 0.9520285, 1.651999");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.04038583, 0.04412252, 0.05472283, 0.08382103, 0.1723197, 0.4720179, 1.465239", \
                            "0.04038824, 0.04412291, 0.05472336, 0.08382125, 0.1723197, 0.472018, 1.465239", \
                            "0.04040425, 0.04412406, 0.0547243, 0.08382192, 0.1723197, 0.4720184, 1.465723", \
                            "0.04039975, 0.04412852, 0.05472915, 0.0838252, 0.1723213, 0.4720187, 1.465232", \
                            "0.04040077, 0.0441315, 0.05473228, 0.08382852, 0.1723231, 0.4720191, 1.465237", \
                            "0.04041752, 0.04415291, 0.05473421, 0.08383808, 0.1723341, 0.4720205, 1.465239", \
                            "0.04044282, 0.04418985, 0.05477195, 0.08387095, 0.1723474, 0.4720245, 1.465239");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.4651603, 0.4706274, 0.4850273, 0.5169631, 0.5796379, 0.7071413, 1.026561", \
                            "0.4699464, 0.4754077, 0.4898077, 0.5217439, 0.5844188, 0.7119221, 1.031339", \
                            "0.4808375, 0.4862975, 0.5006976, 0.5326346, 0.5953095, 0.7228127, 1.037593", \
                            "0.505708, 0.5111683, 0.5255687, 0.5575065, 0.6201817, 0.7476845, 1.063968", \
                            "0.5506073, 0.5560656, 0.5704674, 0.6024061, 0.6650836, 0.7925882, 1.110726", \
                            "0.6113504, 0.6168087, 0.6312125, 0.6631535, 0.7258342, 0.8533406, 1.172571", \
                            "0.6797849, 0.685246, 0.6996533, 0.731599, 0.7942842, 0.9217924, 1.241173");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.05328047, 0.05617065, 0.06396176, 0.08199536, 0.1234717, 0.237216, 0.6136626", \
                            "0.05327974, 0.05617168, 0.0639619, 0.08199555, 0.1234719, 0.2372158, 0.6136625", \
                            "0.05328218, 0.05617332, 0.06396164, 0.08199474, 0.1234713, 0.2372161, 0.6140758", \
                            "0.05328084, 0.05617169, 0.06395969, 0.08200074, 0.1234664, 0.2372176, 0.6139384", \
                            "0.05328283, 0.05617799, 0.06396646, 0.08199888, 0.1234733, 0.2372165, 0.6137719", \
                            "0.05329271, 0.05618236, 0.06397254, 0.08200472, 0.1234761, 0.2372177, 0.6136742", \
                            "0.05330345, 0.05619224, 0.06398097, 0.0820178, 0.123474, 0.2372218, 0.6136628");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.2757989, 0.2814655, 0.2964826, 0.3300546, 0.3967993, 0.5131204, 0.8197468", \
                            "0.2813609, 0.2870279, 0.3020509, 0.3356355, 0.4023969, 0.5187311, 0.8253589", \
                            "0.2945358, 0.3001983, 0.3152159, 0.3487988, 0.4155691, 0.5319285, 0.8385592", \
                            "0.325861, 0.3315216, 0.3465388, 0.3801124, 0.4468699, 0.5632378, 0.8698737", \
                            "0.4005003, 0.4061584, 0.4211651, 0.4547121, 0.521401, 0.6377434, 0.9444006", \
                            "0.5759098, 0.5815326, 0.5964478, 0.6298335, 0.6963497, 0.8125375, 1.119254", \
                            "0.9133558, 0.9202936, 0.9387948, 0.9798709, 1.057781, 1.176356, 1.48241");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.05534209, 0.05847474, 0.06690623, 0.08681856, 0.1244741, 0.2163296, 0.5968345", \
                            "0.05535486, 0.05848478, 0.06691202, 0.08682455, 0.124487, 0.2163377, 0.5968349", \
                            "0.05537467, 0.05849871, 0.06692699, 0.08683829, 0.1244983, 0.2163436, 0.5968335", \
                            "0.05538001, 0.05850853, 0.06692986, 0.08684299, 0.124536, 0.2163643, 0.5968362", \
                            "0.05535756, 0.05847581, 0.06690422, 0.08683102, 0.1245473, 0.2163595, 0.5968351", \
                            "0.05598811, 0.05904899, 0.06733279, 0.08721944, 0.1246847, 0.2162966, 0.5968261", \
                            "0.08335506, 0.08643506, 0.09507252, 0.1157973, 0.1460632, 0.2221327, 0.5974568");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003764854444;
            rise_capacitance : 0.00379025;
            fall_capacitance : 0.003739458889;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
