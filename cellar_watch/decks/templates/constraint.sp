* cellar-watch constraint, pulse and pin-charge deck: @subckt@ at @point@ (@netlist_kind@ netlist)
* Each input pin has its PWL source V<pin>, each output its load C<pin>; they are altered per probe.
.lib "@models@" @corner@
.include "@netlist@"
.temp @temp_c@
* trapezoidal (the default): gear damped the metastable pushout at 0.9 V (setup 8 ps short at tmax 148 ps)
.options reltol=1e-5 trtol=1
@supplies@
@sources@
Xdut @dut_nets@ @subckt@
@loads@
.end
