study_window: the decision variable d = pf_out - lp_out over 16 pulses, weakest pulse and strongest leak
* A study of the linear signal path, not a signed-off block: only the photoreceptor is a kit
* device, and every other element is ideal. The receptor is the one of sizing/fit/photorec.spice,
* the N-MOS source-connected log element of architecture section 3.1, W/L = 20/1 um, gate at
* 1.0 V, source at PH with the photodiode's cj. The splitter is a high-pass at 1 Hz and gains
* -G (vn) and +G (vp) of vph's move, all referred to vref = 0. The phase filter is Gm1 from vp
* and Gm2 from vn with C_pf between their outputs, as in benches/study_phase_filter.spice, and
* the lowpass is two follower integrators from vp. Both have their knee at f0:
* C_pf = Gm1/(2 pi f0) and C_lp = Gm_lp/(2 pi f0), and ratio is Gm2/Gm1.
* d is referred to vph: (pf_out - lp_out)/G. sizing/fit/window.tcl sets the corner, the
* temperature, f0 and ratio below and reads the lines that start with "window ".
.lib cornerMOSlv.lib mos_tt
.temp 0
.include stimulus.spice

.param vdd = 1.2
.param vg = 1.0
.param ibg = 30n
.param amp = 1
.param leak = 0
.param gain = 1
.param f0 = 5k
.param ratio = 20
.param gm1 = 100n
.param gmlp = 100n
.param cpf = {gm1/(2*3.141592653589793*f0)}
.param clp = {gmlp/(2*3.141592653589793*f0)}
.param rhp = 1meg
.param chp = {1/(2*3.141592653589793*1*rhp)}
.csparam tstart = {t_start}
.csparam period = {1/fpulse}
.csparam high = {duty/fpulse + t_edge}
.csparam cycles = {ncycles}

* photoreceptor
Vdd vdd 0 {vdd}
Vg vg 0 {vg}
XM1 vdd vg ph 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
Cpd ph 0 {cj}

* Photocurrent leaves PH. With leak = 1 the pulses are leak_frac * amp_full * ibg.
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + (1 - leak)*amp + leak*leak_frac*amp_full)} {t_start}
+ {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})

* splitter
Ebuf phb 0 ph 0 1
Chp phb hp {chp}
Rhp hp 0 {rhp}
Evn vn 0 hp 0 {-gain}
Evp vp 0 hp 0 {gain}

* phase filter
G1 0 pf_out vp pf_out {gm1}
G2 0 pf_hp vn pf_hp {gm1*ratio}
Cpf pf_hp pf_out {cpf}

* lowpass
Gi1 0 lp_mid vp lp_mid {gmlp}
Clp1 lp_mid 0 {clp}
Gi2 0 lp_out lp_mid lp_out {gmlp}
Clp2 lp_out 0 {clp}

* decision variable at vph
Ed d 0 pf_out lp_out {1/gain}

.control
set num_threads = 1
let last = cycles - 1
let tend = tstart + cycles*period

* weakest pulse, amp 1 at 30 nA
alterparam ibg = 30n
alterparam amp = 1
alterparam leak = 0
reset
tran 20n $&tend 0 20n
meas tran before find v(ph) at=$&tstart
let from = tstart + last*period
let to = from + period
meas tran low min v(ph) from=$&from to=$&to
let p = 1e3*(before - low)

* peaks and between-pulse lows, cycle by cycle
let k = 0
let least_peak = 1
let highest_low = -1
while k < cycles
  let from = tstart + k*period
  let mid = from + high
  let to = from + period
  meas tran top max v(d) from=$&from to=$&mid
  meas tran bottom min v(d) from=$&mid to=$&to
  if top < least_peak
    let least_peak = top
  end
  if bottom > highest_low
    let highest_low = bottom
  end
  let last_peak = top
  let last_low = bottom
  let k = k + 1
end
let least_peak = 1e3*least_peak
let highest_low = 1e3*highest_low
let last_peak = 1e3*last_peak
let last_low = 1e3*last_low
echo "window weak p_mv=$&p peak_mv=$&last_peak least_peak_mv=$&least_peak between_mv=$&highest_low last_between_mv=$&last_low"

* strongest leak, leak_frac * amp_full at 3 uA
alterparam ibg = 3u
alterparam leak = 1
reset
tran 20n $&tend 0 20n
meas tran before find v(ph) at=$&tstart
meas tran low min v(ph) from=$&tstart to=$&tend
let p = 1e3*(before - low)
meas tran top max v(d) from=$&tstart to=$&tend
let top = 1e3*top
echo "window leak p_mv=$&p peak_mv=$&top"
.endc
.end
