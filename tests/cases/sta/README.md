# tests/cases/sta — synthetic Liberty for tests/test_sta.py and tests/test_sta_async.py

Made-up numbers (ns, pF); nothing here comes from the kit.  In every 3x3 table the four corners of
each cell all differ (diagonals included) and the slopes change from one interval to the next, so the
tests' own interpolation of the tables (tests/test_sta.py, tests/test_sta_async.py) at points off the
grid, in the first and the last interval of each axis, tells a wrong interval or swapped axes apart.

| file | what |
| --- | --- |
| synth_dfxtp.lib | `sky130_fd_sc_hd__dfxtp_1`-like flop: 3x3 CLK->Q tables, setup/hold_rising; D's capacitance 0.055 pF (a flop pair's CLK->Q load, off the load grid) |
| synth_dfxtp_falling_edge.lib | fault: CLK->Q arc is `falling_edge` (reads half a period late) |
| synth_dfxtp_no_fall.lib | fault: no cell_fall/fall_transition (Q never falls: None) |
| synth_dfxtp_setup_falling.lib | fault: setup check is `setup_falling` (no setup_rising value) |
| synth_dfxtp_bad_template.lib | fault: table template that does not exist (OpenSTA Warning 1253) |
| synth_dfxtp_bad_function.lib | fault: `function` names an unknown pin (OpenSTA warns, then segfaults) |
| synth_noflop.lib | an inverter only: Yosys cannot map a register |
| synth_dfrtp.lib | `sky130_fd_sc_hd__dfrtp_4`-like flop, clear "!RESET_B": 3x3 CLK->Q and RESET_B->Q (clear, positive_unate) tables, recovery/removal_rising on RESET_B, 1-D min_pulse_width on CLK (high, low) and RESET_B (low only); CLK->Q fall_transition >= 0.90 ns so a clear arc's transition cannot be mistaken for Q's worst slew |
| synth_dfrtp_clear_negative.lib | fault: the clear arc says timing_sense negative_unate (OpenSTA times RESET_B rise -> Q fall, no RESET_B fall path) |
| synth_dfrtp_recovery_falling.lib | fault: the recovery check on RESET_B is `recovery_falling` (no recovery_rising value) |
| synth_dfrtp_no_width.lib | fault: RESET_B has no min_pulse_width table (no pulse width check: None) |
| synth_dfbbp.lib | `sky130_fd_sc_hd__dfbbp_1`-like flop, clear "!RESET_B", preset "!SET_B" (var1 H, var2 L): clear/preset arcs on Q and Q_N, recovery/removal_rising, min_pulse_width, non_seq_setup/hold_rising between RESET_B and SET_B |
| synth_dfbbp_non_seq_falling.lib | fault: the non_seq_setup check on RESET_B (related SET_B) is `non_seq_setup_falling` |
| synth_dfrtp_slow_clear.lib | control: the clear arc's fall_transition is 1.5 ns more than synth_dfrtp.lib's, slower than CLK->Q's (Q's worst fall slew is the clear arc's; sta_clk_to_q must still give CLK->Q's) |
