# cellar-watch G1 (part 2): two flops of @cell@ (din -> ff1 -> ff2 -> dout), one clock.
# Times are ns and capacitances pF in this script, whatever the Liberty's units.
set sta_preset_clear_arcs_enabled 1
foreach lib_file [list @liberty_files@] {
  read_liberty $lib_file
}
set_cmd_units -time ns -capacitance pF
read_verilog @verilog@
link_design @top@
create_clock -name clk -period @period_ns@ -waveform [list 0 @half_period_ns@] [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition @clk_slew_ns@ [get_ports clk]
set_input_transition @in_slew_ns@ [get_ports din]
set_input_delay 0 -clock clk [get_ports din]
set_output_delay 0 -clock clk [get_ports dout]
set_load @out_load_pf@ [get_ports dout]
check_setup
foreach {check delay_type} [list setup max hold min] {
  puts "CW-BEGIN $check"
  report_checks -path_delay $delay_type -from [get_pins ff1/@clk_pin@] -to [get_pins ff2/@d_pin@] -format full -digits 6
  puts "CW-END"
}
puts "CW-OK"
