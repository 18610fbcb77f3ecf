* cellar-watch direct check: input pin capacitance of {{subckt}} by the charge method
* (independent deck).  Each pin is driven by an ideal linear 0-100 % ramp through a 0 V
* source (an ammeter); C = (charge through the ammeter over the ramp) / vdd.
* Xa: CLK driven, D held at 0.   Xb: D driven, CLK held at 0.   Q of each loaded.
* vdd = {{vdd}} V   temp = {{temp_c}} C   load = {{load}} F
* rise ramp {{t_rise0}} .. {{t_rise1}} s   fall ramp {{t_fall0}} .. {{t_fall1}} s
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options reltol={{reltol}} chgtol={{chgtol}} trtol=1

Vvdd vdd 0 {{vdd}}
* drivers and ammeters: i(vam_*) > 0 is current flowing into the pin
Vsrc_clk sclk 0 PWL({{clk_pwl}})
Vam_clk sclk clk_a 0
Vsrc_d sd 0 PWL({{d_pwl}})
Vam_d sd d_b 0
Xa {{dut_a}} {{subckt}}
Xb {{dut_b}} {{subckt}}
Cla q_a 0 {{load}}
Clb q_b 0 {{load}}
* a second integral of each ammeter current, by the simulator: v(qi_*) = charge / 1 fF
Fi_clk 0 qi_clk Vam_clk 1
Ci_clk qi_clk 0 1e-15
Ri_clk qi_clk 0 1e12
Fi_d 0 qi_d Vam_d 1
Ci_d qi_d 0 1e-15
Ri_d qi_d 0 1e12

.control
echo @@BEGIN 0
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
* charge over each ramp, exactly from its first to its last corner
meas tran q_clk_rise INTEG i(vam_clk) FROM={{t_rise0}} TO={{t_rise1}}
meas tran q_clk_fall INTEG i(vam_clk) FROM={{t_fall0}} TO={{t_fall1}}
meas tran q_d_rise INTEG i(vam_d) FROM={{t_rise0}} TO={{t_rise1}}
meas tran q_d_fall INTEG i(vam_d) FROM={{t_fall0}} TO={{t_fall1}}
* the same from the integrator nodes
meas tran qi_clk_r0 FIND v(qi_clk) AT={{t_rise0}}
meas tran qi_clk_r1 FIND v(qi_clk) AT={{t_rise1}}
meas tran qi_clk_f0 FIND v(qi_clk) AT={{t_fall0}}
meas tran qi_clk_f1 FIND v(qi_clk) AT={{t_fall1}}
meas tran qi_d_r0 FIND v(qi_d) AT={{t_rise0}}
meas tran qi_d_r1 FIND v(qi_d) AT={{t_rise1}}
meas tran qi_d_f0 FIND v(qi_d) AT={{t_fall0}}
meas tran qi_d_f1 FIND v(qi_d) AT={{t_fall1}}
* charge that still flows after each ramp (not part of the value; for the report)
meas tran q_clk_rise_tail INTEG i(vam_clk) FROM={{t_rise1}} TO={{t_fall0}}
meas tran q_d_rise_tail INTEG i(vam_d) FROM={{t_rise1}} TO={{t_fall0}}
meas tran q_clk_fall_tail INTEG i(vam_clk) FROM={{t_fall1}} TO={{t_end}}
meas tran q_d_fall_tail INTEG i(vam_d) FROM={{t_fall1}} TO={{t_end}}
* settling: the charge of the last quarter of each settling phase (~0 when settled)
meas tran q_clk_rise_quiet INTEG i(vam_clk) FROM={{t_quiet_rise}} TO={{t_fall0}}
meas tran q_d_rise_quiet INTEG i(vam_d) FROM={{t_quiet_rise}} TO={{t_fall0}}
meas tran q_clk_fall_quiet INTEG i(vam_clk) FROM={{t_quiet_fall}} TO={{t_end}}
meas tran q_d_fall_quiet INTEG i(vam_d) FROM={{t_quiet_fall}} TO={{t_end}}
* states: Q of each instance before the rise, before the fall and at the end
meas tran qa_start FIND v(q_a) AT={{t_rise0}}
meas tran qa_before_fall FIND v(q_a) AT={{t_fall0}}
meas tran qa_end FIND v(q_a) AT={{t_end}}
meas tran qb_start FIND v(q_b) AT={{t_rise0}}
meas tran qb_before_fall FIND v(q_b) AT={{t_fall0}}
meas tran qb_end FIND v(q_b) AT={{t_end}}
* the number of time points inside each ramp
let rmask = (time ge {{t_rise0}}) and (time le {{t_rise1}})
let fmask = (time ge {{t_fall0}}) and (time le {{t_fall1}})
let npts_rise = mean(rmask) * length(rmask)
let npts_fall = mean(fmask) * length(fmask)
print npts_rise npts_fall
echo @@END 0
quit
.endc
.end
