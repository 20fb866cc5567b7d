study_step_sawtooth: step-limit study, the sawtooth on the receiver's stand-in
* The locked stimulus's 200 Hz sawtooth from saw_lo*ibg to saw_hi*ibg, from time 0, with pulses
* of amp * saw_hi * ibg from t_start on, over one whole sawtooth period after t_start (175
* pulses); OUT into cl_out. The stand-in toggles reliably at amp = 4 but not at the row's amp = 1,
* so the study takes amp = 4. sizing/fit/step_limit.tcl reads OUT from sawtooth.txt, judges its
* edges and cycles, and sets the step limit, reltol and the corner below.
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
.param t_stop = {t_start + 1/fsaw}
.csparam t_stop = {t_stop}
.csparam fpulse = {fpulse}

Vdd vdd 0 {vdd}
Cpd ph 0 {cj}
Iph ph 0 DC 0 PULSE(0 {amp*saw_hi*ibg} {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
Isaw ph 0 DC {saw_lo*ibg} PWL(0 {saw_lo*ibg} {(1 - saw_fall)/fsaw} {saw_hi*ibg} {1/fsaw} {saw_lo*ibg}
+ {(2 - saw_fall)/fsaw} {saw_hi*ibg} {2/fsaw} {saw_lo*ibg})
X1 ph out vdd 0 rx_stand_in
Cout out 0 {cl_out}

.control
set num_threads = 1
option reltol = $&reltol_sawtooth
tran $&tmax_sawtooth $&t_stop 0 $&tmax_sawtooth
rusage trantime tranpoints

* OUT for the edges
set wr_singlescale
set wr_vecnames
wrdata sawtooth.txt v(out)
let periods = t_stop*fpulse
echo "periods = $&periods"
.endc
.end
