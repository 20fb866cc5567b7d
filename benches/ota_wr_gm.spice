ota_wr_gm: transconductance and input linear range of ota_wr_s1 and ota_wr_s2
* Tail current I_B = ibias (5, 20 and 100 nA from the rows); the bias port sinks I_B/2
* because the tail mirror is 1:2. Inputs at vref +- vd/2 with vref = 0.4 V, the splitter's
* output level; each output held at 0.4 V by a source that measures its current.
*
* Fit of n: one pair unit (sg13_lv_pmos 16/5 um) with its n-well at its source, as the
* input devices of ota_wr_s1 sit in a well tied to the tail, and its drain 0.3 V below its
* source. A side of the pair is two units, so a unit carries I_B/4; V_SG is swept and read at
* 0.95*I_B/4 and 1.05*I_B/4, so
*   n = dV_SG/(UT*ln(1.05/0.95)),  UT = kT/q at the run's temperature.
*
* Hand values:
*   gm at vd = 0      I_B/(2 n UT) (ota_wr_s1),  I_B/(2 n UT (1 + n)) (ota_wr_s2)
*   linear range      1.2302 n UT D, D = 1 and 1 + n; the tanh's gm falls to 70 % at
*                     vd = 2 acosh(1/sqrt(0.7)) n UT D
* Figures:
*   gm_ratio_s1, gm_ratio_s2   gm from a +-0.5 mV step at vd = 0 over its hand value
*   lr_ratio_s1, lr_ratio_s2   half the width between the two 70 % points of gm(vd) over
*                              its hand value
*   n, gm_s1_ns, gm_s2_ns, lr_s1_mv, lr_s2_mv   information

Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vd vd 0 0

* the tail current and UT as node voltages, so that the control block can read them
Vitail itail 0 {ibias}
But ut 0 V='8.617333262e-5*(temper + 273.15)'

* ota_wr_s1
Ep1 inp1 vref vd 0 0.5
En1 inn1 vref vd 0 -0.5
Ib1 ib1 0 {ibias/2}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 vdd 0 ota_wr_s1

* ota_wr_s2
Ep2 inp2 vref vd 0 0.5
En2 inn2 vref vd 0 -0.5
Ib2 ib2 0 {ibias/2}
Vo2 out2 0 0.4
X2 inp2 inn2 out2 ib2 vdd 0 ota_wr_s2

* fit device
Vfs fs 0 0.9
Vsg fs fg 0
Vfd fd 0 0.6
Xfit fd fg fs fs sg13_lv_pmos w=16u l=5u ng=1 m=1

.control
* fit n
dc vsg 0 0.8 0.1m
let ib = v(itail)[0]
let kt = v(ut)[0]
let ilo = 0.95*ib/4
let ihi = 1.05*ib/4
meas dc vsg_lo when i(vfd)=$&ilo
meas dc vsg_hi when i(vfd)=$&ihi
let n = (vsg_hi - vsg_lo)/(kt*ln(1.05/0.95))
set fit_n = $&n

* sweep vd
dc vd -0.3 0.3 0.25m
let g1 = deriv(i(vo1))
let g2 = deriv(i(vo2))
meas dc i1_lo find i(vo1) at=-0.5m
meas dc i1_hi find i(vo1) at=0.5m
meas dc i2_lo find i(vo2) at=-0.5m
meas dc i2_hi find i(vo2) at=0.5m
let gm1 = (i1_hi - i1_lo)/1m
let gm2 = (i2_hi - i2_lo)/1m
let ib = v(itail)[0]
let kt = v(ut)[0]
let n = $fit_n

* 70 % points
let g1_70 = 0.7*gm1
let g2_70 = 0.7*gm2
* The derivative carries solver noise, so near a 70 % point it can cross more than once:
* take the crossing nearest vd = 0 on each side.
meas dc v1_lo when g1=$&g1_70 cross=last from=-0.3 to=0
meas dc v1_hi when g1=$&g1_70 cross=1 from=0 to=0.3
meas dc v2_lo when g2=$&g2_70 cross=last from=-0.3 to=0
meas dc v2_hi when g2=$&g2_70 cross=1 from=0 to=0.3
let lr1 = (v1_hi - v1_lo)/2
let lr2 = (v2_hi - v2_lo)/2

* hand values
let gm1_hand = ib/(2*n*kt)
let gm2_hand = gm1_hand/(1 + n)
let lr1_hand = 1.2302*n*kt
let lr2_hand = lr1_hand*(1 + n)

* figures
let gm_ratio_s1 = gm1/gm1_hand
let gm_ratio_s2 = gm2/gm2_hand
let lr_ratio_s1 = lr1/lr1_hand
let lr_ratio_s2 = lr2/lr2_hand
let gm_s1_ns = gm1*1e9
let gm_s2_ns = gm2*1e9
let lr_s1_mv = lr1*1e3
let lr_s2_mv = lr2*1e3
echo "n = $&n"
echo "gm_s1_ns = $&gm_s1_ns"
echo "gm_s2_ns = $&gm_s2_ns"
echo "lr_s1_mv = $&lr_s1_mv"
echo "lr_s2_mv = $&lr_s2_mv"
echo "gm_ratio_s1 = $&gm_ratio_s1"
echo "gm_ratio_s2 = $&gm_ratio_s2"
echo "lr_ratio_s1 = $&lr_ratio_s1"
echo "lr_ratio_s2 = $&lr_ratio_s2"
.endc
.end
