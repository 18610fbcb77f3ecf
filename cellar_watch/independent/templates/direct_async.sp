* cellar-watch direct check: {{purpose}} of {{subckt}} (independent deck, driven over a pipe)
* vdd = {{vdd}} V   temp = {{temp_c}} C
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options trtol=1 reltol=1e-5

Vvdd vdd 0 {{vdd}}
* one source per input pin (placeholders: every run re-sets each with alter)
{{sources}}
Xdut {{dut_nodes}} {{subckt}}
* one load per output pin (every run re-sets each with alter)
{{loads}}
.end
