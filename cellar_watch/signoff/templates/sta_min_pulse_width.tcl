# cellar-watch: the minimum pulse widths OpenSTA requires on @pin@ of @cell@.
# OpenSTA checks a pulse width only where a clock arrives, so the clock of sta_design.tcl
# drives @pin@ (whatever the pin is: CLK, or an asynchronous RESET_B/SET_B); its
# transition is the table's related_pin_transition.  A pin without a width table for an
# edge has no check for that pulse.
source sta_design.tcl
puts "CW-BEGIN mpw"
report_check_types -min_pulse_width -verbose -digits 6 -max_count 100 -net clk
puts "CW-END"
puts "CW-OK"
