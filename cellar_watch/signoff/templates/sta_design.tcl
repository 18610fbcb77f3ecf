# cellar-watch: the design a timing script of this run starts from (sourced by every
# sta_*.tcl but sta_read.tcl).  Times are ns and capacitances pF in these scripts,
# whatever the Liberty's units.
set sta_preset_clear_arcs_enabled 1
foreach lib_file [list @liberty_files@] {
  read_liberty $lib_file
}
set_cmd_units -time ns -capacitance pF
read_verilog @verilog@
link_design @top@
create_clock -name clk -period @period_ns@ -waveform [list 0 @half_period_ns@] [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition @clk_slew_ns@ [get_ports clk]
