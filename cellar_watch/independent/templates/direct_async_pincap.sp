* cellar-watch direct check: input pin capacitance of every input of {{subckt}} by the charge
* method (independent deck).  One DUT instance per input pin: the pin is driven by an ideal
* linear 0-100 % ramp through a 0 V source (an ammeter), away from its quiescent level and
* back; the other inputs sit at their quiescent levels; each output carries its load.
* C = (charge through the ammeter over the ramp) / vdd.
* vdd = {{vdd}} V   temp = {{temp_c}} C
* first ramp {{t_a0}} .. {{t_a1}} s   second ramp {{t_b0}} .. {{t_b1}} s   end {{t_end}} s
.lib {{models}} tt
.include {{netlist}}
.temp {{temp_c}}
.options reltol={{reltol}} chgtol={{chgtol}} trtol=1

Vvdd vdd 0 {{vdd}}
* drivers and ammeters: i(vam_*) > 0 is current flowing into the pin
{{instances}}

.control
echo @@BEGIN 0
tran {{tstep}} {{tstop}} 0 {{tmax}}
let tend = time[length(time)-1]
print tend
{{measurements}}
let amask = (time ge {{t_a0}}) and (time le {{t_a1}})
let bmask = (time ge {{t_b0}}) and (time le {{t_b1}})
let npts_a = mean(amask) * length(amask)
let npts_b = mean(bmask) * length(bmask)
print npts_a npts_b
echo @@END 0
quit
.endc
.end
