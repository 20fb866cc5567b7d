* study_nl_leak.spice -- V_GS = 0 current and n of one nl unit at ff_85
*
* One sg13_lv_nmos nl unit (0.5/50 um) at V_DS = 0.3 V, ff, 85 C, apart from the fixture's
* generator. Printed: the drain current at V_GS = 0 (operating point), and the secant n over
* each decade of the fixture's two fits, from the gate voltages where the sweep crosses 0.1,
* 1 and 10 nA: n = dV/(UT ln 10).
.lib cornerMOSlv.lib mos_ff
.temp 85

Vd d 0 0.3
Vg g 0 0
X1 d g 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1

.control
set num_threads = 1

* current at V_GS = 0
op
let ileak = -i(vd)
echo "nl_leak ileak = $&ileak"

* sweep the gate
dc vg -0.2 0.3 1m
let id = -i(vd)
meas dc v_100p find v(g) when id=100p
meas dc v_1n find v(g) when id=1n
meas dc v_10n find v(g) when id=10n
let ut = 8.617333262e-5 * (85 + 273.15)
let n_low = (v_1n - v_100p) / (ut * ln(10))
let n_high = (v_10n - v_1n) / (ut * ln(10))
echo "nl_leak n_low = $&n_low n_high = $&n_high"
.endc
.end
