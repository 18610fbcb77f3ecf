* cellar-watch CLK->Q deck: @subckt@ at @point@ (@netlist_kind@ netlist)
* Sources Vclk, Vd and the load Cload are altered per probe; the rest is fixed.
.lib "@models@" @corner@
.include "@netlist@"
.temp @temp_c@
.options method=gear
Vvpwr vpwr 0 dc @vdd@
Vvgnd vgnd 0 dc 0
Vclk clk 0 pwl(@clk_pwl@)
Vd d 0 pwl(@d_pwl@)
Xdut @dut_nets@ @subckt@
Cload q 0 @load_f@
.end
