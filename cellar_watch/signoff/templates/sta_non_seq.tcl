# cellar-watch: the non-sequential setup and hold times OpenSTA applies to @pin@ of @cell@
# against @related_pin@.  OpenSTA times a non_seq check only when a clock arrives at the
# related pin, so the clock of sta_design.tcl drives @related_pin@ (rising at 0), and port a
# drives @pin@, launched by that clock's rising edge.  Each report is the check for @pin@
# rising (rise_constraint) or falling (fall_constraint); "No paths found." is a missing check.
source sta_design.tcl
set_input_transition @pin_slew_ns@ [get_ports a]
set_input_delay 0 -clock clk [get_ports a]
foreach {check delay_type} [list non_seq_setup_rising max non_seq_hold_rising min] {
  foreach {constraint to_opt} [list rise_constraint -rise_to fall_constraint -fall_to] {
    puts "CW-BEGIN $check $constraint"
    report_checks -path_delay $delay_type $to_opt [get_pins ff/@pin@] -format full -digits 6 -group_path_count 10
    puts "CW-END"
  }
}
puts "CW-OK"
