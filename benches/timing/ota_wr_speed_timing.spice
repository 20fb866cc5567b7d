ota_wr_speed_timing: cost of the ota_wr_speed transient on one ota_wr_s1, outside signoff
* The circuit, stimulus and transient of benches/ota_wr_speed.spice at tt_0 and I_B = 5 nA,
* without its n fit and AC point, so that every PSP instance simulated is the cell's. The step
* limit and reltol are the OTA benches' own (benches/step_limits.spice), and the bench's
* transient figures are printed for the step-limit study.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include step_limits.spice
.include ota_wr_s1.spice
.temp 0
.options reltol=1e-4
.param vdd = 1.2
.param ibias = 5n
.param isink = {max(ibias, 10n)}

* stimulus
.param t_step = 20u
.param t_start = 400u
.param t_edge = 200n
.param fpulse = 35k
.param duty = 0.25
.param ncycles = 16
.param t_stop = {t_start + ncycles/fpulse}
.csparam t_step = {t_step}
.csparam t_start = {t_start}
.csparam t_stop = {t_stop}
.csparam fpulse = {fpulse}

* follower-integrator
Vdd vdd 0 {vdd}
Iib vdd ib DC {ibias}
Iibn vdd ibn DC {isink}
Vstep base 0 PWL(0 0.398 {t_step} 0.398 {t_step + t_edge} 0.4)
Vpulse inp base PULSE(0 20m {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
Xdut inp out out ib ibn vdd 0 ota_wr_s1
Vload out load 0
Xload load 0 cap_cmim w=43.2u l=43.2u m=1

.control
* ngspice evaluates devices on two threads unless told otherwise, and the kit's .spiceinit
* sets no thread count; one thread is what signoff and the budget count.
set num_threads=1
option reltol = $&reltol_ota
tran $&tmax_ota $&t_stop 0 $&tmax_ota
rusage trantime tranpoints traniter

* the bench's transient figures
meas tran v_before find v(out) at=t_step
meas tran v_after find v(out) at=t_start
let unsettled = 1 - (v(out) - v_before)/(v_after - v_before)
meas tran area integ unsettled from=t_step to=t_start
let v10 = v_before + 0.1*(v_after - v_before)
let v90 = v_before + 0.9*(v_after - v_before)
meas tran t10 when v(out)=v10 rise=1 from=t_step
meas tran t90 when v(out)=v90 rise=1 from=t_step
meas tran v_peak max v(out) from=t_step to=t_start
let t_last = t_stop - 1/fpulse
meas tran v_mean avg v(out) from=t_last to=t_stop
let tau_us = 1e6*area
let rise_tau_us = 1e6*(t90 - t10)/ln(9)
let overshoot_mv = 1e3*(v_peak - v_after)
let offset_mv = 1e3*(v_after - 0.4)
let dc_shift_mv = 1e3*(v_mean - 0.4)
let periods = t_stop*fpulse
echo "tau_us = $&tau_us"
echo "rise_tau_us = $&rise_tau_us"
echo "overshoot_mv = $&overshoot_mv"
echo "offset_mv = $&offset_mv"
echo "dc_shift_mv = $&dc_shift_mv"
echo "periods = $&periods"
.endc
.end
