ota_wr_wide_gm: transconductance and input linear range of ota_wr_wide, inputs on the pair's wells
* Tail current I_B = ibias (5, 20 and 100 nA from the rows) into the tail node ib, and the sinks'
* current I_S = max(I_B, 10 nA) into ibn. Inputs at vref +- vd/2 with vref = 0.4 V, the output
* held at 0.4 V by a source that measures its current.
*
* A well-input device's current goes as exp(-(1 - kappa) v_well/UT) with its gate fixed, so the
* input's slope factor is m = 1/(1 - kappa), UT m volts a factor of e. Fit of m: one pair unit
* (sg13_lv_pmos 4/20 um), its gate at the cell's fold node fa and its drain 0.2 V below the
* tail, its well the swept input. Its source is first swept for I_B/2 with the well at 0.4 V,
* then held there while the well is read at 0.95*I_B/2 and 1.05*I_B/2, so
*   m = dV_well/(UT*ln(1.05/0.95)),  UT = kT/q at the run's temperature.
*
* Hand values, as for a gate-input pair with m in place of n:
*   gm at vd = 0      I_B/(2 m UT)
*   linear range      1.2302 m UT
* Figures:
*   gm_ratio_w   gm from a +-0.5 mV step at vd = 0 over its hand value
*   lr_ratio_w   half the width between the two 70 % points of gm(vd) over its hand value
*   lr_w_mv      that half width, in mV
*   m, gm_w_ns   information
.param isink = {max(ibias, 10n)}

Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vd vd 0 0

* the tail current and UT as node voltages, so that the control block can read them
Vitail itail 0 {ibias}
But ut 0 V='8.617333262e-5*(temper + 273.15)'

* ota_wr_wide
Ep1 inp1 vref vd 0 0.5
En1 inn1 vref vd 0 -0.5
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 ibn1 vdd 0 ota_wr_wide

* fit device
Vfs fs 0 0.5
Vfg fg 0 0.2
Vfw fw 0 0.4
Bfd fd 0 V = v(fs) - 0.2
Vfd fdm fd 0
Xfit fdm fg fs fw sg13_lv_pmos w=4u l=20u ng=1 m=1

.control
* the cell's fold node, for the fit device's gate
op
let vfa = v(x1.fa)
alter vfg dc = vfa
let ib = v(itail)
let ihalf = ib/2
set half = $&ihalf

* source for I_B/2 with the well at 0.4 V
dc vfs 0.2 1.0 0.1m
meas dc vs_half when i(vfd)=$half
alter vfs dc = vs_half

* fit m on the well
let kt = v(ut)[0]
set kt = $&kt
dc vfw 0.2 0.6 0.1m
let ilo = 0.95*$half
let ihi = 1.05*$half
meas dc vw_lo when i(vfd)=$&ilo
meas dc vw_hi when i(vfd)=$&ihi
let m = abs(vw_hi - vw_lo)/($kt*ln(1.05/0.95))
set fit_m = $&m

* sweep vd
dc vd -0.5 0.5 0.25m
let g1 = deriv(i(vo1))
meas dc i1_lo find i(vo1) at=-0.5m
meas dc i1_hi find i(vo1) at=0.5m
let gm1 = (i1_hi - i1_lo)/1m
let ib = v(itail)[0]
let m = $fit_m

* 70 % points, the crossings nearest vd = 0
let g1_70 = 0.7*gm1
meas dc v1_lo when g1=$&g1_70 cross=last from=-0.5 to=0
meas dc v1_hi when g1=$&g1_70 cross=1 from=0 to=0.5
let lr1 = (v1_hi - v1_lo)/2

* hand values
let gm1_hand = ib/(2*m*$kt)
let lr1_hand = 1.2302*m*$kt

* figures
let gm_ratio_w = gm1/gm1_hand
let lr_ratio_w = lr1/lr1_hand
let gm_w_ns = gm1*1e9
let lr_w_mv = lr1*1e3
echo "m = $&m"
echo "gm_w_ns = $&gm_w_ns"
echo "lr_w_mv = $&lr_w_mv"
echo "gm_ratio_w = $&gm_ratio_w"
echo "lr_ratio_w = $&lr_ratio_w"
.endc
.end
