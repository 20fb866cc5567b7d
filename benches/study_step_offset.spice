study_step_offset: step-limit study, an offset search on the receiver's stand-in
* Each step runs 5 periods: background alone, then one pulse of amp times ibg at t_start. A
* bisection over amp finds the smallest pulse that makes OUT rise above vdd/2. Figures:
*   pulse_mv  PH's drop under that pulse, the trip the search resolves (about 0.01 mV)
*   trip_mv   PH's drop below its level at t_start when OUT crosses vdd/2 in that step
*   steps     steps run
* sizing/fit/step_limit.tcl sets the step limit, reltol and the corner below.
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
.param amp = 0.5
.param steps = 12
.param t_stop = {5/fpulse}
.csparam t_stop = {t_stop}
.csparam t_start = {t_start}
.csparam fpulse = {fpulse}
.csparam half = {vdd/2}
.csparam steps = {steps}

Vdd vdd 0 {vdd}
Cpd ph 0 {cj}
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + amp)} {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1})
X1 ph out vdd 0 rx_stand_in
Cout out 0 {cl_out}

.control
set num_threads = 1
option reltol = $&reltol_offset

* bisection over amp
set lo = 0
set hi = 8
set pulse = 0
set trip = 0
let k = 0
while k < steps
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam amp = $mid
  reset
  tran $&tmax_offset $&t_stop 0 $&tmax_offset
  rusage trantime tranpoints
  meas tran top max v(out) from=$&t_start to=$&t_stop
  if top > half
    set hi = "$mid"
    meas tran crossing when v(out)=$&half rise=1 from=$&t_start
    meas tran before find v(ph) at=$&t_start
    meas tran at_crossing find v(ph) at=$&crossing
    meas tran lowest min v(ph) from=$&t_start to=$&t_stop
    let trip_v = 1e3*(before - at_crossing)
    let pulse_v = 1e3*(before - lowest)
    set trip = "$&trip_v"
    set pulse = "$&pulse_v"
  else
    set lo = "$mid"
  end
  let k = k + 1
end

* figures
echo "pulse_mv = $pulse"
echo "trip_mv = $trip"
echo "amp_trip = $hi"
echo "steps = $&steps"
let periods = steps*t_stop*fpulse
echo "periods = $&periods"
.endc
.end
