* cellar-watch direct check: kind of the CLK->Q arc of {{subckt}} (independent deck)
* CLK cycles; D moves only while CLK is high; Q is read before and after every clock edge.
* vdd = {{vdd}} V   temp = {{temp_c}} C   load = {{load}} F
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options reltol=1e-4

Vvdd vdd 0 {{vdd}}
Vclk clk 0 PWL({{clk_pwl}})
Vd d 0 PWL({{d_pwl}})
Xdut {{dut_nodes}} {{subckt}}
Cload q 0 {{load}}

.control
echo @@BEGIN 0
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
{{measurements}}
echo @@END 0
quit
.endc
.end
