# cellar-watch: the setup and hold times OpenSTA uses for D of @cell@ at the given slews.
# One cell; D is launched by the clock's rising edge at 0.  Each report is the check
# for D rising (rise_constraint) or falling (fall_constraint); "No paths found." is a
# missing check.
source sta_design.tcl
set_input_transition @d_slew_ns@ [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
foreach {check delay_type} [list setup_rising max hold_rising min] {
  foreach {constraint to_opt} [list rise_constraint -rise_to fall_constraint -fall_to] {
    puts "CW-BEGIN $check $constraint"
    report_checks -path_delay $delay_type $to_opt [get_pins ff/@d_pin@] -format full -digits 6
    puts "CW-END"
  }
}
puts "CW-OK"
