* cellar-watch direct check: setup/hold of {{subckt}} (independent deck, driven over a pipe)
* vdd = {{vdd}} V   temp = {{temp_c}} C   Q load = {{load}} F
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options trtol=1 reltol=1e-5

Vvdd vdd 0 {{vdd}}
* placeholders; every trial re-sets both sources with alter
Vclk clk 0 PWL(0 0 1n 0)
Vd d 0 PWL(0 0 1n 0)
Xdut {{dut_nodes}} {{subckt}}
Cload q 0 {{load}}
.end
