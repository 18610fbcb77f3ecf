echo @@BEGIN {{index}}
destroy all
{{alters}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
meas tran o_before FIND v({{o}}) AT={{t_before}}
meas tran o_end FIND v({{o}}) AT={{t_end}}
meas tran o_max MAX v({{o}}) FROM={{t_before}} TO={{t_end}}
meas tran o_min MIN v({{o}}) FROM={{t_before}} TO={{t_end}}
meas tran o_delay TRIG v({{r}}) VAL={{v50}} {{r_edge}}=1 TD={{t_before}} TARG v({{o}}) VAL={{v50}} {{o_edge}}=1 TD={{t_before}}
echo @@END {{index}}
