# cellar-watch: the recovery and removal times OpenSTA applies to @pin@ of @cell@ against
# the clock.  One cell; the clock drives @clk_pin@, port a drives @pin@ and is launched by the
# clock's rising edge at 0.  Recovery/removal checks exist only with
# sta_recovery_removal_checks_enabled.  Each report is the check for @pin@ rising or falling;
# "No paths found." is a missing check.
source sta_design.tcl
set sta_recovery_removal_checks_enabled 1
set_input_transition @pin_slew_ns@ [get_ports a]
set_input_delay 0 -clock clk [get_ports a]
foreach {check delay_type} [list recovery max removal min] {
  foreach {edge to_opt} [list rise -rise_to fall -fall_to] {
    puts "CW-BEGIN $check $edge"
    report_checks -path_delay $delay_type $to_opt [get_pins ff/@pin@] -format full -digits 6 -group_path_count 10
    puts "CW-END"
  }
}
puts "CW-OK"
