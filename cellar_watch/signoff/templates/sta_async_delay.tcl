# cellar-watch: the @related_pin@ -> @pin@ arc (clear/preset) of @cell@: delay and output transition.
# One cell; port a drives @related_pin@ (no input delay: the path is unconstrained), port y is
# @pin@ with the load, the clock port of sta_design.tcl drives nothing.  For each pair
# (edge of a, edge of y) the arrival of OpenSTA's path is the delay, NONE where OpenSTA
# times no such path (sta_preset_clear_arcs_enabled is set in sta_design.tcl).  The output
# transition comes from report_dcalc of the arc itself: the pin's slew_max_* property is the
# worst over every arc into the pin (CLK->Q included), not this arc's.
source sta_design.tcl
set_input_transition @slew_ns@ [get_ports a]
set_load @load_pf@ [get_ports y]
foreach {from_rf from_opt} [list rise -rise_from fall -fall_from] {
  foreach {to_rf to_opt} [list rise -rise_to fall -fall_to] {
    set ends [find_timing_paths $from_opt [get_ports a] $to_opt [get_ports y] -unconstrained -path_delay max]
    if {[llength $ends] == 0} {
      puts "CW delay_${from_rf}_${to_rf} NONE"
    } else {
      set end_point [lindex [get_property [lindex $ends 0] points] end]
      puts "CW delay_${from_rf}_${to_rf} [get_property $end_point arrival]"
    }
  }
}
puts "CW-BEGIN dcalc"
report_dcalc -from [get_pins ff/@related_pin@] -to [get_pins ff/@pin@] -max -digits 6
puts "CW-END"
puts "CW-OK"
