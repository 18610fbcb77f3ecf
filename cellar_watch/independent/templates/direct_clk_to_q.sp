* cellar-watch direct check: clock-to-Q of {{subckt}} (independent deck)
* points: {{n_points}}   vdd = {{vdd}} V   temp = {{temp_c}} C
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options trtol=1 reltol=1e-5

Vvdd vdd 0 {{vdd}}
* stimuli of the first point; every point re-sets them with alter
Vclk clk 0 PWL({{clk_pwl}})
Vd d 0 PWL({{d_pwl}})
Xdut {{dut_nodes}} {{subckt}}
Cload q 0 {{load}}

.control
{{point_blocks}}
echo @@DONE
quit
.endc
.end
