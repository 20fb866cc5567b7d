* Behavioural stand-in of the wide-range OTA for the bench tests
.subckt ota_tanh inp inn out ib ibn vdd vss vl=30m left=1 right=1 vos=0 idd=0
+ hump=0 hump_at=50m hump_width=2m
+ in_lo=-10 in_hi=10 in_soft=20m notch=0 notch_lo=-1 notch_hi=2 notch_width=20m
+ bow=0 bow_at=0.5
+ ro=1e12 out_lo=-10 out_hi=10 out_soft=20m dip=0 dip_lo=-10 dip_hi=10 dip_width=20m
* bias ports and supply
* The bench feeds I_B into ib and I_S into ibn, which Vb and Vbn take to vss, so I_B = i(Vb).
* idd flows from vdd to vss besides.
Vb ib vss 0.5
Vbn ibn vss 0.5
Is vdd vss {idd}

* input levels
Bd diff vss V = v(inp) - v(inn) - vos
Bc cm vss V = (v(inp) + v(inn))/2

* output current
* I_B/(2 vl) is gm at diff = 0. The tanh is scaled by left and right on either side, and
* the humps add hump*gm at diff = +-hump_at. The common-mode window is 0.9 at in_lo and in_hi,
* and 1/(1 + notch) at notch_lo and notch_hi. The bow divides gm by 1 + bow*(cm - bow_at)^2.
Bi vss out I = i(Vb)/(2*vl)
+ * ((v(diff) < 0 ? 2*vl*left*tanh(v(diff)/(2*vl*left)) : 2*vl*right*tanh(v(diff)/(2*vl*right)))
+    + hump*hump_width*(tanh((v(diff) - hump_at)/hump_width) + tanh((v(diff) + hump_at)/hump_width)))
+ / (1 + (exp((v(cm) - in_hi)/in_soft) + exp((in_lo - v(cm))/in_soft))/9
+    + notch/cosh((v(cm) - notch_lo)/notch_width)^2 + notch/cosh((v(cm) - notch_hi)/notch_width)^2)
+ / (1 + bow*(v(cm) - bow_at)^2)

* output conductance
* 1/ro near 0.4 V, rising to 10/ro at out_lo and out_hi and to 19/ro beyond them, plus dip/ro
* at dip_lo and dip_hi. The current is zero at 0.4 V, where the gm and offset benches hold the
* output.
Bg out vss I = (v(out) - 0.4
+ + 18*out_soft*(ln(1 + exp((v(out) - out_hi)/out_soft)) - ln(1 + exp((0.4 - out_hi)/out_soft)))
+ - 18*out_soft*(ln(1 + exp((out_lo - v(out))/out_soft)) - ln(1 + exp((out_lo - 0.4)/out_soft)))
+ + dip*dip_width*(tanh((v(out) - dip_lo)/dip_width) - tanh((0.4 - dip_lo)/dip_width))
+ + dip*dip_width*(tanh((v(out) - dip_hi)/dip_width) - tanh((0.4 - dip_hi)/dip_width)))/ro
.ends ota_tanh
