# cellar-watch: CLK->Q delay and output transition of @cell@ from OpenSTA's delay calculation.
# One cell; the clock rises at 0 and falls at half the period, so a Q arrival is the
# delay from the RISING clock edge (an arc that fires on the falling edge shows up
# half a period later).  An edge of Q without a path prints NONE.
source sta_design.tcl
set_load @load_pf@ [get_ports q]
foreach {rf to_opt delay_key slew_key} [list rise -rise_to cell_rise rise_transition fall -fall_to cell_fall fall_transition] {
  set ends [find_timing_paths -from [get_clocks clk] $to_opt [get_ports q] -unconstrained -path_delay max]
  if {[llength $ends] == 0} {
    puts "CW $delay_key NONE"
    puts "CW $slew_key NONE"
  } else {
    set end_point [lindex [get_property [lindex $ends 0] points] end]
    puts "CW $delay_key [get_property $end_point arrival]"
    puts "CW $slew_key [get_property [get_pins ff/@q_pin@] slew_max_$rf]"
  }
}
puts "CW-OK"
