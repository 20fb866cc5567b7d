photorec_pulse: pulse heights, rise time and leak of photorec_ntap at vph
* The photodiode is a current out of PH beside its cj, with the locked stimulus's 35 kHz pulses
* from t_start; the bias block's share is an nl output of an nl mirror that draws I_b = 10 nA
* out of ib, as in photorec_dc.
* Hand calculation: in weak inversion a pulse of amp a lowers vph by UT ln(1 + a), 16.3 mV at
* 0 C and 21.4 mV at 85 C for amp 1, and the leak, leak_frac * amp_full = 0.08 of ibg, by
* UT ln 1.08, 1.81 and 2.38 mV. At 3 uA the element is in moderate inversion and each drop is
* a quarter to a third larger. The 1x step at 30 nA settles as C dV/dt = I_el(V) - 2 ibg,
* which from rest gives t(u) = (C UT/(2 ibg)) (u - ln(2 - e^u)) for a drop of u UT, so 10 to
* 90 % of ln 2 takes 2.49 C UT/(2 ibg) = 0.49 us at 0 C and 0.64 us at 85 C with C = 0.5 pF,
* against the 2 us that leaves the 7 us pulse whole.
* Figures (the drop is vph before the train less its least value over four pulses):
*   p1_30n_mv, rise_30n_us  drop and 10-90 % fall time of the first pulse, amp 1 at 30 nA
*   p1_3u_mv, p4_3u_mv      drops at amp 1 and amp 4 at 3 uA
*   leak_3u_mv              drop under the leak's pulses at 3 uA
* benches/photorec_fixture.tcl then prints each drop over the budget's figure at the run's
* corner: p1_30n_ratio, p1_3u_ratio and p4_3u_ratio over sizing/photorec.fixture, and
* leak_3u_ratio over the leak_p_mv of sizing/window.fixture.

.include stimulus.spice
.param ibg = 30n
.param amp = 1
.param leak = 0
.param ib = 10n

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* photodiode: amp x ibg pulses, or with leak = 1 the leak's
Cpd ph 0 {cj}
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + (1 - leak)*amp + leak*leak_frac*amp_full)} {t_start}
+ {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})

* bias block's sink: an nl mirror
Iref vbias bd {ib}
XB0 bd bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XB1 ib bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1

X1 ph ib vdd 0 photorec_ntap

.control
set num_threads = 1

* amp 1 at 30 nA
alterparam ibg = 30n
alterparam amp = 1
alterparam leak = 0
reset
tran 20n 214u 0 20n
meas tran before find v(ph) at=99u
meas tran low min v(ph) from=100u to=214u
let p1_30n_mv = 1e3*(before - low)
let v10 = before - 0.1*(before - low)
let v90 = before - 0.9*(before - low)
meas tran t10 when v(ph)=$&v10 fall=1
meas tran t90 when v(ph)=$&v90 fall=1
let rise_30n_us = 1e6*(t90 - t10)
echo "p1_30n_mv = $&p1_30n_mv"
echo "rise_30n_us = $&rise_30n_us"

* amp 1 and amp 4 at 3 uA
alterparam ibg = 3u
reset
tran 20n 214u 0 20n
meas tran before find v(ph) at=99u
meas tran low min v(ph) from=100u to=214u
let p1_3u_mv = 1e3*(before - low)
echo "p1_3u_mv = $&p1_3u_mv"
alterparam amp = 4
reset
tran 20n 214u 0 20n
meas tran before find v(ph) at=99u
meas tran low min v(ph) from=100u to=214u
let p4_3u_mv = 1e3*(before - low)
echo "p4_3u_mv = $&p4_3u_mv"

* leak at 3 uA
alterparam leak = 1
reset
tran 20n 214u 0 20n
meas tran before find v(ph) at=99u
meas tran low min v(ph) from=100u to=214u
let leak_3u_mv = 1e3*(before - low)
echo "leak_3u_mv = $&leak_3u_mv"
.endc
.end
