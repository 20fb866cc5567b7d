study_step_detect: step-limit study, a pulse train with an edge count on the receiver's stand-in
* The locked stimulus's 16 pulses at amp times ibg after background alone; OUT into cl_out.
* sizing/fit/step_limit.tcl reads OUT from detect.txt and judges its edges and cycles, and
* sets the step limit, reltol and the corner below.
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
.param amp = 4
.param t_stop = {t_start + ncycles/fpulse}
.csparam t_stop = {t_stop}
.csparam fpulse = {fpulse}

Vdd vdd 0 {vdd}
Cpd ph 0 {cj}
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + amp)} {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
X1 ph out vdd 0 rx_stand_in
Cout out 0 {cl_out}

.control
set num_threads = 1
option reltol = $&reltol_pulse
tran $&tmax_pulse $&t_stop 0 $&tmax_pulse
rusage trantime tranpoints

* OUT and d for the edges
set wr_singlescale
set wr_vecnames
let d = v(x1.lp) - v(x1.pf)
wrdata detect.txt v(out) d
let periods = t_stop*fpulse
echo "periods = $&periods"
.endc
.end
