echo @@BEGIN {{index}}
destroy all
{{alters}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
{{measurements}}
echo @@END {{index}}
