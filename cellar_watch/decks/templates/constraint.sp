* cellar-watch constraint probe deck: @subckt@ at @point@ (@netlist_kind@ netlist)
* The related pin (clk) and constrained pin (d) sources are altered per probe;
* Q carries the fixed constraint load.
.lib "@models@" @corner@
.include "@netlist@"
.temp @temp_c@
* trapezoidal (the default): gear damped the metastable pushout at 0.9 V (setup 8 ps short at tmax 148 ps)
.options reltol=1e-5 trtol=1
Vvpwr vpwr 0 dc @vdd@
Vvgnd vgnd 0 dc 0
Vclk clk 0 pwl(@clk_pwl@)
Vd d 0 pwl(@d_pwl@)
Xdut @dut_nets@ @subckt@
Cload q 0 @constraint_load_f@
.end
