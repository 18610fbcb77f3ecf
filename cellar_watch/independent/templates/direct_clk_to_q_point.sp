echo @@BEGIN {{index}}
destroy all
alter @vclk[pwl] = [ {{clk_pwl}} ]
alter @vd[pwl] = [ {{d_pwl}} ]
alter cload = {{load}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
meas tran q_before_rise FIND v(q) AT={{t_before_rise}}
meas tran q_before_fall FIND v(q) AT={{t_before_fall}}
meas tran q_end FIND v(q) AT={{t_end}}
meas tran cell_rise TRIG v(clk) VAL={{v50}} RISE=1 TD={{t_before_rise}} TARG v(q) VAL={{v50}} RISE=1 TD={{t_before_rise}}
meas tran rise_transition TRIG v(q) VAL={{v20}} RISE=1 TD={{t_before_rise}} TARG v(q) VAL={{v80}} RISE=1 TD={{t_before_rise}}
meas tran cell_fall TRIG v(clk) VAL={{v50}} RISE=1 TD={{t_before_fall}} TARG v(q) VAL={{v50}} FALL=1 TD={{t_before_fall}}
meas tran fall_transition TRIG v(q) VAL={{v80}} FALL=1 TD={{t_before_fall}} TARG v(q) VAL={{v20}} FALL=1 TD={{t_before_fall}}
echo @@END {{index}}
