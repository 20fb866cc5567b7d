ota_wr_dc: DC gain, output range and input common-mode range of ota_wr_s1 and ota_wr_s2
* Tail current I_B = ibias from the rows; the bias port sinks I_B/2 because the tail mirror is
* 1:2. Each output is held by a source that measures its current, so gain = gm/gout with
*   gm   = dI_out/dvd from vd = +-0.5 mV (vd = inp - inn, centred on the input level)
*   gout = -dI_out/dV_out at vd = 0
* Figures (s1 for ota_wr_s1, s2 for ota_wr_s2):
*   gain_db_s1, gain_db_s2     20*log10(gm/gout) with inputs and output at vref = 0.4 V
*   out_lo_s1, out_hi_s1, ...  the output voltages, either side of vref, where the gain falls
*                              to 60 dB (inputs at vref)
*   icmr_lo_s1, icmr_hi_s1, ...  the input levels, either side of vref, where gm falls to 90 %
*                              of its value at vref, with the output held at the input level as
*                              in a follower
* Hand check of gain: the cascoded output in weak inversion gives a gain of the order of
* (V_E/UT)^2, far above 60 dB; a gain near 30-40 dB would mean a cascode out of saturation.

Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0
Vset set 0 0.4

* ota_wr_s1, output held at set
Ep1 inp1 cm vd 0 0.5
En1 inn1 cm vd 0 -0.5
Ib1 ib1 0 {ibias/2}
Vo1 out1 set 0
X1 inp1 inn1 out1 ib1 vdd 0 ota_wr_s1

* ota_wr_s2, output held at set
Ep2 inp2 cm vd 0 0.5
En2 inn2 cm vd 0 -0.5
Ib2 ib2 0 {ibias/2}
Vo2 out2 set 0
X2 inp2 inn2 out2 ib2 vdd 0 ota_wr_s2

* ota_wr_s1 and ota_wr_s2 again, outputs held at the input level
Ep3 inp3 cm vd 0 0.5
En3 inn3 cm vd 0 -0.5
Ib3 ib3 0 {ibias/2}
Vo3 out3 cm 0
X3 inp3 inn3 out3 ib3 vdd 0 ota_wr_s1
Ep4 inp4 cm vd 0 0.5
En4 inn4 cm vd 0 -0.5
Ib4 ib4 0 {ibias/2}
Vo4 out4 cm 0
X4 inp4 inn4 out4 ib4 vdd 0 ota_wr_s2

.control
* sweep the output, inputs at vref
alter vd dc = 0.5m
dc vset 0 1.2 2m
let ip1 = i(vo1)
let ip2 = i(vo2)
alter vd dc = -0.5m
dc vset 0 1.2 2m
let in1 = i(vo1)
let in2 = i(vo2)
alter vd dc = 0
dc vset 0 1.2 2m
let vo = v(set)
let gm1 = (dc1.ip1 - dc2.in1)/1m
let gm2 = (dc1.ip2 - dc2.in2)/1m
let gout1 = deriv(i(vo1))
let gout2 = deriv(i(vo2))
let a1 = 20*log10(abs(gm1/gout1))
let a2 = 20*log10(abs(gm2/gout2))

* measure gain and output range
meas dc gain_db_s1 find a1 at=0.4
meas dc gain_db_s2 find a2 at=0.4
meas dc out_lo_s1 when a1=60 cross=last from=0 to=0.4
meas dc out_hi_s1 when a1=60 cross=1 from=0.4 to=1.2
meas dc out_lo_s2 when a2=60 cross=last from=0 to=0.4
meas dc out_hi_s2 when a2=60 cross=1 from=0.4 to=1.2

* sweep the input level, output following it
alter vd dc = 0.5m
dc vcm 0 1.2 2m
let ip3 = i(vo3)
let ip4 = i(vo4)
alter vd dc = -0.5m
dc vcm 0 1.2 2m
let gm3 = (dc4.ip3 - i(vo3))/1m
let gm4 = (dc4.ip4 - i(vo4))/1m

* measure input range
meas dc gm3_ref find gm3 at=0.4
meas dc gm4_ref find gm4 at=0.4
let gm3_90 = 0.9*gm3_ref
let gm4_90 = 0.9*gm4_ref
meas dc icmr_lo_s1 when gm3=$&gm3_90 cross=last from=0 to=0.4
meas dc icmr_hi_s1 when gm3=$&gm3_90 cross=1 from=0.4 to=1.2
meas dc icmr_lo_s2 when gm4=$&gm4_90 cross=last from=0 to=0.4
meas dc icmr_hi_s2 when gm4=$&gm4_90 cross=1 from=0.4 to=1.2
.endc
.end
