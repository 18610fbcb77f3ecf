# cellar-watch: CLK->Q delay and output transition of @cell@ from OpenSTA's delay calculation.
# One cell; the clock rises at 0 and falls at half the period, so a Q arrival is the
# delay from the RISING clock edge (an arc that fires on the falling edge shows up
# half a period later).  An edge of Q without a path prints NONE.  The transition comes
# from report_dcalc of the @clk_pin@ -> @q_pin@ arcs: Q's slew_max_* property is the worst
# over every arc into Q (a clear/preset arc from an open RESET_B/SET_B included).
source sta_design.tcl
set_load @load_pf@ [get_ports q]
foreach {rf to_opt delay_key} [list rise -rise_to cell_rise fall -fall_to cell_fall] {
  set ends [find_timing_paths -from [get_clocks clk] $to_opt [get_ports q] -unconstrained -path_delay max]
  if {[llength $ends] == 0} {
    puts "CW $delay_key NONE"
  } else {
    set end_point [lindex [get_property [lindex $ends 0] points] end]
    puts "CW $delay_key [get_property $end_point arrival]"
  }
}
puts "CW-BEGIN dcalc"
report_dcalc -from [get_pins ff/@clk_pin@] -to [get_pins ff/@q_pin@] -max -digits 6
puts "CW-END"
puts "CW-OK"
