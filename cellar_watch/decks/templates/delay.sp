* cellar-watch delay deck: @subckt@ at @point@ (@netlist_kind@ netlist)
* Each input pin has its PWL source V<pin>, each output its load C<pin>; they are altered per probe.
.lib "@models@" @corner@
.include "@netlist@"
.temp @temp_c@
.options method=gear
@supplies@
@sources@
Xdut @dut_nets@ @subckt@
@loads@
.end
