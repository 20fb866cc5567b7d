ota_wr_speed: follower-integrator time constant of ota_wr_s1 and its DC shift under the pulse train
* Hand calculation at I_B = 5 nA, tt_0: gm = I_B/(2 n UT) = 5n/(2*1.30*23.5m) = 82 nS, and the
* 43.2 x 43.2 um cap_cmim holds C = 1.5 fF/um2 * 1866 um2 + 40 aF/um * 173 um = 2.81 pF, so
* tau = C/gm = 34 us and f0 = gm/(2 pi C) = 4.6 kHz. The sinks carry I_S = max(I_B, 10 nA).
* Figures:
*   tau_us        = integral of (1 - y) over a 2 mV step of inp, y the output normalised to its
*                   settled step. For a follower whose loop holds the load's integrator this is
*                   C/gm to within 1/A, whatever inner poles the OTA has.
*   f0_khz        = 1/(2 pi tau)
*   f0_ratio      = f0 over f0_hand = I_B/(2 n UT)/(2 pi C), n and C from this run
*   rise_tau_us   = 10-90 % rise time over ln 9 (equal to tau_us for a first-order follower)
*   overshoot_pct = peak of out after the step, above its settled value, over the step
*   n_pair        = dV_SG/(UT ln(1.05/0.95)) of one pair unit at 0.95 and 1.05 times I_B/2,
*                   n-well at its source, drain 0.3 V below it, gate at 0.4 V
*   c_load_pf     = the load alone, from one AC point at 1 kHz
*   offset_mv     = out - inp, settled, before the pulse train
*   dc_shift_mv   = mean of out over the last pulse cycle minus 0.4 V (information: a linear
*                   follower gives the input's mean, 0.25*20 mV = 5 mV, plus offset_mv)
* The transient takes the step limit and reltol of the OTA benches, benches/step_limits.spice.

.include step_limits.spice
.options reltol=1e-4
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
.csparam period = {1/fpulse}
.csparam ibias = {ibias}

* follower-integrator
Vdd vdd 0 {vdd}
Iib vdd ib DC {ibias}
Iibn vdd ibn DC {isink}
Vstep base 0 PWL(0 0.398 {t_step} 0.398 {t_step + t_edge} 0.4) AC 1
Vpulse inp base PULSE(0 20m {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
Xdut inp out out ib ibn vdd 0 ota_wr_s1
Vload out load 0
Xload load 0 cap_cmim w=43.2u l=43.2u m=1

* one pair unit
* Its source is swept, not fed a current: a current forced into the source also settles near
* -2 V, where gate-induced drain leakage carries it (seen at I_B = 20 nA, tt_0).
Vgate gate 0 0.4
Vunit unit 0 0.6
XPunit drain gate unit unit sg13_lv_pmos w=4u l=20u ng=1 m=1
Bdrain drain_bias 0 V = v(unit) - 0.3
Vdrain drain drain_bias 0
Bthermal ut 0 V = 8.617333e-5*(temper + 273.15)

.control
* load capacitance
ac lin 1 1k 1k
let c_load = imag(i(vload)/v(out))/(2*pi*1k)
* vectors stay in the plot of their analysis, so results are carried over as variables
set c_fit = $&c_load

* fit n
dc Vunit 0.45 0.85 0.5m
let log_current = ln(i(vdrain))
let log_low = ln(0.95*ibias/2)
let log_high = ln(1.05*ibias/2)
meas dc v_source_low when log_current=log_low
meas dc v_source_high when log_current=log_high
meas dc ut find v(ut) at=0.6
let n_pair = (v_source_high - v_source_low)/(ut*ln(1.05/0.95))
set n_fit = $&n_pair

* step and pulse train
option reltol = $&reltol_ota
tran $&tmax_ota $&t_stop 0 $&tmax_ota
let c_load = $c_fit
let n_pair = $n_fit
meas tran ut find v(ut) at=t_step

* step response
meas tran v_before find v(out) at=t_step
meas tran v_after find v(out) at=t_start
let unsettled = 1 - (v(out) - v_before)/(v_after - v_before)
meas tran area integ unsettled from=t_step to=t_start
let v10 = v_before + 0.1*(v_after - v_before)
let v90 = v_before + 0.9*(v_after - v_before)
meas tran t10 when v(out)=v10 rise=1 from=t_step
meas tran t90 when v(out)=v90 rise=1 from=t_step
meas tran v_peak max v(out) from=t_step to=t_start

* hand value
let gm_hand = ibias/(2*n_pair*ut)
let f0_hand = gm_hand/(2*pi*c_load)
let f0 = 1/(2*pi*area)
let ratio = f0/f0_hand

* last pulse cycle
let t_last = t_stop - period
meas tran v_mean avg v(out) from=t_last to=t_stop

* figures
let tau_us = 1e6*area
let f0_khz = 1e-3*f0
let rise_tau_us = 1e6*(t90 - t10)/ln(9)
let overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
let c_load_pf = 1e12*c_load
let offset_mv = 1e3*(v_after - 0.4)
let dc_shift_mv = 1e3*(v_mean - 0.4)
echo "tau_us = $&tau_us"
echo "f0_khz = $&f0_khz"
echo "f0_ratio = $&ratio"
echo "rise_tau_us = $&rise_tau_us"
echo "overshoot_pct = $&overshoot_pct"
echo "n_pair = $&n_pair"
echo "c_load_pf = $&c_load_pf"
echo "offset_mv = $&offset_mv"
echo "dc_shift_mv = $&dc_shift_mv"
.endc
.end
