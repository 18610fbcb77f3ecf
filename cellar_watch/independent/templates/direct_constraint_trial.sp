echo @@BEGIN {{index}}
destroy all
alter @vclk[pwl] = [ {{clk_pwl}} ]
alter @vd[pwl] = [ {{d_pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
meas tran q_before FIND v(q) AT={{t_before}}
meas tran q_end FIND v(q) AT={{t_end}}
meas tran clk_to_q TRIG v(clk) VAL={{v50}} RISE=1 TD={{t_before}} TARG v(q) VAL={{v50}} {{q_edge}}=1 TD={{t_before}}
echo @@END {{index}}
