* cellar-watch direct check: {{what}} of {{subckt}} (independent deck, driven over a pipe)
* vdd = {{vdd}} V   temp = {{temp_c}} C   output loads: {{load_list}}
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options trtol=1 reltol=1e-5

Vvdd vdd 0 {{vdd}}
* one source per input pin (placeholders; every trial re-sets them all with alter)
{{sources}}
Xdut {{dut_nodes}} {{subckt}}
{{loads}}
.end
