# tests/cases/sta — synthetic Liberty for tests/test_sta.py

Hand-written, made-up round numbers (ns, pF); nothing here comes from the kit.

| file | what |
| --- | --- |
| synth_dfxtp.lib | `sky130_fd_sc_hd__dfxtp_1`-like flop: 3x3 CLK->Q tables, setup/hold_rising |
| synth_dfxtp_falling_edge.lib | fault: CLK->Q arc is `falling_edge` (reads half a period late) |
| synth_dfxtp_no_fall.lib | fault: no cell_fall/fall_transition (Q never falls: None) |
| synth_dfxtp_setup_falling.lib | fault: setup check is `setup_falling` (no setup_rising value) |
| synth_dfxtp_bad_template.lib | fault: table template that does not exist (OpenSTA Warning 1253) |
| synth_dfxtp_bad_function.lib | fault: `function` names an unknown pin (OpenSTA warns, then segfaults) |
| synth_noflop.lib | an inverter only: Yosys cannot map a register |
