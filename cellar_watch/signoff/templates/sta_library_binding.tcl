# cellar-watch G1: which library OpenSTA binds each flop to and which values it times it with,
# the libraries read in the order of sta_design.tcl.  One flop pair per row of @pairs@ (index,
# clock pin, data pin): din_<i> -> ff1_<i> -> ff2_<i> -> dout_<i>, one clock.  For each instance
# the file of the library it is linked to; for each pair the arrival at dout_<i> (ff2's CLK->Q,
# NONE where there is no path) and the setup and hold checks at ff2_<i>, each data edge apart
# (a check the written cell lacks on one edge is timed from another library's table).
source sta_design.tcl
set_input_transition @in_slew_ns@ [get_ports din_*]
set_input_delay 0 -clock clk [get_ports din_*]
set_output_delay 0 -clock clk [get_ports dout_*]
set_load @out_load_pf@ [get_ports dout_*]
@case_analysis@
check_setup
foreach {i clk_pin d_pin} [list @pairs@] {
  foreach inst [list ff1_$i ff2_$i] {
    set lib [get_property [get_property [get_cells $inst] liberty_cell] library]
    puts "CW-LIB $inst [get_property $lib filename]"
  }
  foreach {rf to_opt} [list rise -rise_to fall -fall_to] {
    set ends [find_timing_paths -from [get_clocks clk] $to_opt [get_ports dout_$i] -unconstrained -path_delay max]
    if {[llength $ends] == 0} {
      puts "CW q_${i}_$rf NONE"
    } else {
      set end_point [lindex [get_property [lindex $ends 0] points] end]
      puts "CW q_${i}_$rf [get_property $end_point arrival]"
    }
  }
  foreach {check delay_type} [list setup max hold min] {
    foreach {rf to_opt} [list rise -rise_to fall -fall_to] {
      puts "CW-BEGIN $i $check $rf"
      report_checks -path_delay $delay_type -from [get_pins ff1_$i/$clk_pin] $to_opt [get_pins ff2_$i/$d_pin] -format full -digits 6
      puts "CW-END"
    }
  }
}
puts "CW-OK"
