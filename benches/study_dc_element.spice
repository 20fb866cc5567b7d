study_dc_element: the first gain stage -G with two weak-inversion P devices across C2, its corner and the fraction k of the background ramp it passes
* A study of the gainamp of architecture section 3.3 before it is drawn. The OTA is the extracted
* ota_wr_plain with its + input at vref, I_B = ibias into ib, I_S = 2 I_B into ibn and
* I_O = 8 I_B into io, each an ideal source from vdd. C1 (2 G units) runs from vph to the summing
* node inn and C2 (2 units) from inn to out, each a kit cap_cmim of 10 x 10 um. The DC element
* across C2 is two extracted P leaf units chosen by element:
*   1  cp, sources and n-well joined at mid, each gate at its own drain
*   2  ml, the same connection
*   3  cp, sources, gates and n-well joined at mid
*   4  cp as 1, but both n-wells at vdd
*   5  wi as 1
* The kit has no model of an n-well's junction to the substrate, so the well at mid leaks only
* through iwell, an ideal source that is 0 unless a run sets it.
*
* vph is the photoreceptor's level while the background current ramps linearly from 30 nA to
* 3 uA in ramp (the bg_move row), or back with fall = 1. The receptor follows the log of the
* current, so the move dv is front-loaded on the rise: half of it is done after 0.09 ramp.
* A train of amp-4 pulses of depth p4 at the locked 35 kHz and 25 % on the held background
* follows for train_len when it is above 0, at its own step limit tmax_train.
*
* Hand calculation, element 1. C2 = 2 x 151.6 fF = 303 fF. Near zero bias each unit passes
* about i0 (1 - exp(-V/UT)) in one direction and as much in the other, so the pair's
* conductance is i0/(2 UT) and fc = i0/(2 UT 2 pi C2). With the cp unit's i0 of the unit
* fixture: tt_0 89.9 fA, 1.0 Hz; ss_0 16.0 fA, 0.18 Hz; ff_0 568 fA, 6.3 Hz; tt_85 10.2 pA,
* 87 Hz; ss_85 2.74 pA, 23 Hz; ff_85 41.1 pA, 349 Hz.
* A linear element of time constant tau passes k = 1 - (1/tau) mean(x/X) T of a move X in T
* when T << tau. For the log-shaped rise mean(x/X) = 1 - (99 - ln 100)/(99 ln 100) = 0.793, so
* 1 Hz gives k = 0.950 (0.969 for a move linear in time); on the fall mean(x/X) = 0.207 and
* k = 0.987. A 1 ms ramp passes more: 0.995 on the rise at 1 Hz.
* The summing node also takes the OTA input's gate current, which only the element carries at
* DC, so out rests below vref by that current over the element's conductance.
*
* Figures:
*   dc_mv         out - vref at the operating point
*   gain_mid      the largest |v(out)/v(vph)| of the AC sweep, about G
*   fc_hz         the low frequency where |v(out)/v(vph)| is 3 dB under gain_mid
*   k_rise        out's move from t0 to the ramp's end over G times vph's move, background rising
*   peak_rise     out's largest move from t0 to tafter after the ramp's end, over the same; the
*                 OTA lags a steep end of the ramp, so the peak can come after its end
*   hold_rise     out's move 1 ms after the ramp's end, the end of the bg_move row's hold, over
*                 the same
*   tau_rise_ms   the time from the hold's end until out's excursion is down to 1/e of its value
*                 there; where that takes longer than the rest of tafter, that time over ln of
*                 the excursion at the hold's end over that at tafter
*   k_fall, peak_fall, hold_fall, tau_fall_ms   the same for the background falling
*   train_first_mv  mean of out - out(t0) over the first pulse period of the train
*   train_mean_mv, train_top_mv, train_low_mv  mean, highest and lowest of out - out(t0)
*                 over the train's last period, train_len after t0
* sizing/fit/dc_element.tcl sets the corner, the temperature, gain, element and the vph lines
* below, and reads the lines that start with "dce ".
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 0
.include ota_wr_plain.spice
.include pmos_u_cp.spice
.include pmos_u_ml.spice
.include pmos_u_wi.spice

.param vdd = 1.2
.param vref = 0.4
.param ibias = 10n
.param gain = 1
.param element = 1
.param iwell = 0
.param vph0 = 0.7333
.param dv = 118.59m
.param p4 = 57.08m
.param ramp = 10m
.param tmax = 1u
.param t0 = 100u
.param tafter = 10m
.param train_len = 0
.param tmax_train = 100n
.param fall = 0
.param move = 1
.param train = 0
.csparam gain = {gain}
.csparam t0 = {t0}
.csparam t1 = {t0 + ramp}
.csparam t2 = {t0 + ramp + 1m}
.csparam t3 = {t0 + ramp + tafter}
.csparam tafter = {tafter}
.csparam tmax = {tmax}
.csparam tstop = {t0 + ramp + tafter + 10u}
.csparam train_len = {train_len}
.csparam tmax_train = {tmax_train}
.csparam tlen = {t0 + train_len}
.csparam tlenstop = {t0 + train_len + 10u}
.csparam period = {1/35k}

* supply, reference and OTA bias
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ib vdd ib {ibias}
Is vdd ibn {2*ibias}
Io vdd io {8*ibias}

* vph: background ramp, pulses and the AC source in series
Bph vphb 0 V = {vph0} - {move*dv}*ln(1 + 99*({fall} + (1 - 2*{fall})*min(max((time - {t0})/{ramp}, 0), 1)))/ln(100)
Vpulse vph vphb DC 0 AC 1 PULSE(0 {-p4*train} {t0} 200n 200n {0.25/35k - 200n} {1/35k})

* gain stage
X1 vref inn out ib ibn io vdd 0 ota_wr_plain
Xc1a vph inn cap_cmim w=10u l=10u m=1
Xc1b vph inn cap_cmim w=10u l=10u m=1
.if (gain == 2)
Xc1c vph inn cap_cmim w=10u l=10u m=1
Xc1d vph inn cap_cmim w=10u l=10u m=1
.endif
Xc2a inn out cap_cmim w=10u l=10u m=1
Xc2b inn out cap_cmim w=10u l=10u m=1

* DC element
Iwell mid 0 {iwell}
.if (element == 1)
Xa inn inn mid mid pmos_u_cp
Xb out out mid mid pmos_u_cp
.elseif (element == 2)
Xa inn inn mid mid pmos_u_ml
Xb out out mid mid pmos_u_ml
.elseif (element == 3)
Xa inn mid mid mid pmos_u_cp
Xb out mid mid mid pmos_u_cp
.elseif (element == 4)
Xa inn inn mid vdd pmos_u_cp
Xb out out mid vdd pmos_u_cp
.else
Xa inn inn mid mid pmos_u_wi
Xb out out mid mid pmos_u_wi
.endif

.control
set num_threads = 1

* operating point and corner
op
let dc_mv = 1e3*(v(out) - v(vref))
echo "dce dc_mv = $&dc_mv"
ac dec 20 1m 1meg
meas ac gain_db max vdb(out)
let gain_mid = 10^(gain_db/20)
let target = gain_db - 3.0103
meas ac fc_hz when vdb(out)=target cross=1
echo "dce gain_mid = $&gain_mid"
echo "dce fc_hz = $&fc_hz"

* background rise
tran $&tmax $&tstop 0 $&tmax
meas tran out0 find v(out) at=$&t0
meas tran out1 find v(out) at=$&t1
meas tran out2 find v(out) at=$&t2
meas tran out3 find v(out) at=$&t3
meas tran ph0 find v(vph) at=$&t0
meas tran ph1 find v(vph) at=$&t1
meas tran peak max v(out) from=$&t0 to=$&t3
let k = (out1 - out0)/(gain*(ph0 - ph1))
let peak = (peak - out0)/(gain*(ph0 - ph1))
let hold = (out2 - out0)/(gain*(ph0 - ph1))
let level = out0 + (out2 - out0)/exp(1)
let cross = -1
meas tran cross when v(out)=level cross=1 from=$&t2
let tau = 1e3*(cross - t2)
if cross < 0
  let tau = 1e3*(t3 - t2)/ln((out2 - out0)/(out3 - out0))
end
echo "dce k_rise = $&k"
echo "dce peak_rise = $&peak"
echo "dce hold_rise = $&hold"
echo "dce tau_rise_ms = $&tau"

* background fall
alterparam fall = 1
reset
tran $&tmax $&tstop 0 $&tmax
meas tran out0 find v(out) at=$&t0
meas tran out1 find v(out) at=$&t1
meas tran out2 find v(out) at=$&t2
meas tran out3 find v(out) at=$&t3
meas tran ph0 find v(vph) at=$&t0
meas tran ph1 find v(vph) at=$&t1
meas tran peak min v(out) from=$&t0 to=$&t3
let k = (out1 - out0)/(gain*(ph0 - ph1))
let peak = (peak - out0)/(gain*(ph0 - ph1))
let hold = (out2 - out0)/(gain*(ph0 - ph1))
let level = out0 + (out2 - out0)/exp(1)
let cross = -1
meas tran cross when v(out)=level cross=1 from=$&t2
let tau = 1e3*(cross - t2)
if cross < 0
  let tau = 1e3*(t3 - t2)/ln((out2 - out0)/(out3 - out0))
end
echo "dce k_fall = $&k"
echo "dce peak_fall = $&peak"
echo "dce hold_fall = $&hold"
echo "dce tau_fall_ms = $&tau"

* amp-4 pulse train on the held background
if train_len > 0
  alterparam fall = 0
  alterparam move = 0
  alterparam train = 1
  reset
  tran $&tmax_train $&tlenstop 0 $&tmax_train
  meas tran out0 find v(out) at=$&t0
  let from = t0
  let to = t0 + period
  meas tran first avg v(out) from=$&from to=$&to
  let from = tlen - period
  meas tran mean avg v(out) from=$&from to=$&tlen
  meas tran top max v(out) from=$&from to=$&tlen
  meas tran low min v(out) from=$&from to=$&tlen
  let first = 1e3*(first - out0)
  let mean = 1e3*(mean - out0)
  let top = 1e3*(top - out0)
  let low = 1e3*(low - out0)
  echo "dce train_first_mv = $&first"
  echo "dce train_mean_mv = $&mean"
  echo "dce train_top_mv = $&top"
  echo "dce train_low_mv = $&low"
end
.endc
.end
