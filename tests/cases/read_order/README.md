# Read order of the written and the kit's Liberty in OpenSTA

`pair.v`: two sky130_fd_sc_hd__dfxtp_1, r1/Q -> r2/D (made for this case).  The run quoted in
README.md ("Using the written library beside the kit's"), 2026-12-18 on the samples of 792d1ea, for
each order of the two read_liberty lines:

    read_liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_liberty samples/dfxtp_1__tt_025C_0v90.lib
    read_verilog tests/cases/read_order/pair.v
    link_design top
    create_clock -name c -period 50 [get_ports clk]
    set_input_delay 0 -clock c [get_ports d]
    set_output_delay 0 -clock c [get_ports q]
    report_checks -from [get_pins r1/CLK] -to [get_pins r2/D] -format full -digits 3

(`sta -no_init -exit script.tcl`).  Kit first: r1/Q 6.900 ns, library setup time 6.720 ns (the
written 0.90 V tables).  Written first: r1/Q 0.269 ns, library setup time 0.111 ns (the kit's
1.80 V tables).  Both orders print Warning 1111 for the written cell's missing width and hold
groups.  G1's gate on it: `signoff/g12.py`, tested in `tests/test_g12.py`.
