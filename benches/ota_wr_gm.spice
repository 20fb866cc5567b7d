ota_wr_gm: transconductance and input linear range of ota_wr_s1
* Tail current I_B = ibias (5, 20 and 100 nA from the rows) into the tail node ib, and the sinks'
* current I_S = max(I_B, 10 nA) into ibn, as the bias block's P mirror outputs will feed them. Inputs at
* vref +- vd/2 with vref = 0.4 V, the splitter's output level; the output held at 0.4 V by a
* source that measures its current.
*
* Fit of n: one pair unit (sg13_lv_pmos 4/20 um) with its n-well at its source, as the input
* devices sit in a well tied to the tail, and its drain 0.3 V below its source. A side of the
* pair is one unit, so it carries I_B/2; V_SG is swept and read at 0.95*I_B/2 and 1.05*I_B/2, so
*   n = dV_SG/(UT*ln(1.05/0.95)),  UT = kT/q at the run's temperature.
*
* Hand values:
*   gm at vd = 0      I_B/(2 n UT)
*   linear range      1.2302 n UT; the tanh's gm falls to 70 % at vd = 2 acosh(1/sqrt(0.7)) n UT
* Figures:
*   gm_ratio_s1   gm from a +-0.5 mV step at vd = 0 over its hand value
*   lr_ratio_s1   half the width between the two 70 % points of gm(vd) over its hand value
*   n, gm_s1_ns, lr_s1_mv   information
.param isink = {max(ibias, 10n)}

Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vd vd 0 0

* the tail current and UT as node voltages, so that the control block can read them
Vitail itail 0 {ibias}
But ut 0 V='8.617333262e-5*(temper + 273.15)'

* ota_wr_s1
Ep1 inp1 vref vd 0 0.5
En1 inn1 vref vd 0 -0.5
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 ibn1 vdd 0 ota_wr_s1

* fit device
Vfs fs 0 0.9
Vsg fs fg 0
Vfd fd 0 0.6
Xfit fd fg fs fs sg13_lv_pmos w=4u l=20u ng=1 m=1

.control
* fit n
dc vsg 0 0.8 0.1m
let ib = v(itail)[0]
let kt = v(ut)[0]
let ilo = 0.95*ib/2
let ihi = 1.05*ib/2
meas dc vsg_lo when i(vfd)=$&ilo
meas dc vsg_hi when i(vfd)=$&ihi
let n = (vsg_hi - vsg_lo)/(kt*ln(1.05/0.95))
set fit_n = $&n

* sweep vd
dc vd -0.3 0.3 0.25m
let g1 = deriv(i(vo1))
meas dc i1_lo find i(vo1) at=-0.5m
meas dc i1_hi find i(vo1) at=0.5m
let gm1 = (i1_hi - i1_lo)/1m
let ib = v(itail)[0]
let kt = v(ut)[0]
let n = $fit_n

* 70 % points
let g1_70 = 0.7*gm1
* The derivative carries solver noise, so near a 70 % point it can cross more than once:
* take the crossing nearest vd = 0 on each side.
meas dc v1_lo when g1=$&g1_70 cross=last from=-0.3 to=0
meas dc v1_hi when g1=$&g1_70 cross=1 from=0 to=0.3
let lr1 = (v1_hi - v1_lo)/2

* hand values
let gm1_hand = ib/(2*n*kt)
let lr1_hand = 1.2302*n*kt

* figures
let gm_ratio_s1 = gm1/gm1_hand
let lr_ratio_s1 = lr1/lr1_hand
let gm_s1_ns = gm1*1e9
let lr_s1_mv = lr1*1e3
echo "n = $&n"
echo "gm_s1_ns = $&gm_s1_ns"
echo "lr_s1_mv = $&lr_s1_mv"
echo "gm_ratio_s1 = $&gm_ratio_s1"
echo "lr_ratio_s1 = $&lr_ratio_s1"
.endc
.end
