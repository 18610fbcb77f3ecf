# cellar-watch G2: OpenSTA links the netlist Yosys wrote (@cell@ instances) against the Liberty.
source sta_design.tcl
puts "CW-INSTANCES [llength [get_cells -filter "ref_name == @cell@"]]"
puts "CW-OK"
