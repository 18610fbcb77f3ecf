# cellar-watch G1 (asynchronous pin): one @cell@; clk -> @clk_pin@, din -> @d_pin@,
# arst -> @async_pin@, @q_pin@ -> dout, both inputs launched by the clock's rising edge.
# Reports the arst -> dout path (through the clear/preset arc), the recovery and removal
# checks on @async_pin@ and every minimum pulse width check OpenSTA makes (on clock pins
# only: arst is data here, not a clock).
source sta_design.tcl
set sta_recovery_removal_checks_enabled 1
set_input_transition @in_slew_ns@ [get_ports {din arst}]
set_input_delay 0 -clock clk [get_ports {din arst}]
set_output_delay 0 -clock clk [get_ports dout]
set_load @out_load_pf@ [get_ports dout]
check_setup
foreach {from_rf from_opt} [list rise -rise_from fall -fall_from] {
  foreach {to_rf to_opt} [list rise -rise_to fall -fall_to] {
    set ends [find_timing_paths $from_opt [get_ports arst] $to_opt [get_ports dout] -path_delay max]
    if {[llength $ends] == 0} {
      puts "CW async_delay_${from_rf}_${to_rf} NONE"
    } else {
      set end_point [lindex [get_property [lindex $ends 0] points] end]
      puts "CW async_delay_${from_rf}_${to_rf} [get_property $end_point arrival]"
    }
  }
}
puts "CW-BEGIN async_path"
report_checks -path_delay max -from [get_ports arst] -to [get_ports dout] -format full -digits 6
puts "CW-END"
foreach {check delay_type} [list recovery max removal min] {
  puts "CW-BEGIN $check"
  report_checks -path_delay $delay_type -to [get_pins ff/@async_pin@] -format full -digits 6 -group_path_count 10
  puts "CW-END"
}
puts "CW-BEGIN mpw"
report_check_types -min_pulse_width -verbose -digits 6 -max_count 100
puts "CW-END"
puts "CW-OK"
