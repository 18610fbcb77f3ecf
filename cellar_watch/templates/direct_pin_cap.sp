* cellar-watch direct check: input pin capacitance of {{subckt}} by the RC-delay method
* (independent deck): each pin is driven through R from a fast step; C = t50 / (R ln 2).
* vdd = {{vdd}} V   temp = {{temp_c}} C   R = {{r_ohm}} ohm
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options trtol=1 reltol=1e-5

Vvdd vdd 0 {{vdd}}
Vstep s 0 PWL({{step_pwl}})
Rclk s clk_a {{r_ohm}}
Rd s d_b {{r_ohm}}
* the other input held low
Xa {{dut_a}} {{subckt}}
Xb {{dut_b}} {{subckt}}
Ca q_a 0 {{load}}
Cb q_b 0 {{load}}

.control
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran t_clk_rise TRIG v(s) VAL={{v50}} RISE=1 TARG v(clk_a) VAL={{v50}} RISE=1
meas tran t_clk_fall TRIG v(s) VAL={{v50}} FALL=1 TARG v(clk_a) VAL={{v50}} FALL=1
meas tran t_d_rise TRIG v(s) VAL={{v50}} RISE=1 TARG v(d_b) VAL={{v50}} RISE=1
meas tran t_d_fall TRIG v(s) VAL={{v50}} FALL=1 TARG v(d_b) VAL={{v50}} FALL=1
echo @@BEGIN 0
print t_clk_rise t_clk_fall t_d_rise t_d_fall
echo @@END 0
quit
.endc
.end
