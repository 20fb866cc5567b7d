study_step_leak: step-limit study, the leak count on the receiver's stand-in
* The locked stimulus's 16 leak pulses at leak_frac * amp_full * ibg after background alone;
* OUT into cl_out. sizing/fit/step_limit.tcl reads OUT and d from leak.txt, counts OUT's edges
* and takes d's highest value, and sets the step limit, reltol and the corner below.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include stimulus.spice
.include step_limits.spice
.include study_step_rx.spice
.include ota_wr_s1.spice
.include buffer_s1.spice
.temp 0
.options reltol=1e-4
.param vdd = 1.2
.param ibg = 30n
.param t_stop = {t_start + ncycles/fpulse}
.csparam t_stop = {t_stop}
.csparam fpulse = {fpulse}

Vdd vdd 0 {vdd}
Cpd ph 0 {cj}
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + leak_frac*amp_full)} {t_start} {t_edge} {t_edge}
+ {duty/fpulse - t_edge} {1/fpulse})
X1 ph out vdd 0 rx_stand_in
Cout out 0 {cl_out}

.control
set num_threads = 1
option reltol = $&reltol_leak
tran $&tmax_leak $&t_stop 0 $&tmax_leak
rusage trantime tranpoints

* OUT and d for the edges and d's highest value
set wr_singlescale
set wr_vecnames
let d = v(x1.lp) - v(x1.pf)
wrdata leak.txt v(out) d
let periods = t_stop*fpulse
echo "periods = $&periods"
.endc
.end
