# cellar-watch G1 (part 2): two flops of @cell@ (din -> ff1 -> ff2 -> dout), one clock.
# Times are ns and capacitances pF in this script, whatever the Liberty's units.
source sta_design.tcl
set_input_transition @in_slew_ns@ [get_ports din]
set_input_delay 0 -clock clk [get_ports din]
set_output_delay 0 -clock clk [get_ports dout]
set_load @out_load_pf@ [get_ports dout]
@case_analysis@
check_setup
foreach {check delay_type} [list setup max hold min] {
  puts "CW-BEGIN $check"
  report_checks -path_delay $delay_type -from [get_pins ff1/@clk_pin@] -to [get_pins ff2/@d_pin@] -format full -digits 6
  puts "CW-END"
}
puts "CW-OK"
