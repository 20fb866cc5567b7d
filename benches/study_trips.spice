study_trips: trips of a P-input comparator with cross-coupled N trip mirrors, against weakinv.tcl
* A check deck of sizing/weakinv.tcl (trips-weak, trips-loads, trips-strong), not a signed-off block, so
* its tails and inputs are ideal sources. Each comparator is the input stage of the reference
* thesis, section 5.2.1, with a P-input pair: input devices on inp (drain b) and inn (drain a),
* their n-well at the tail, a diode-connected N load on each drain, and two cross-coupled N
* devices, one on the gate of a with its drain on b and one on the gate of b with its drain on
* a. Below the rising trip the inp device carries most of I_B, so the mirror from b to a sets
* the rising trip and the mirror from a to b the falling trip:
*   r_rise = (devices on gate b, drain a)/(diodes on b)
*   r_fall = (devices on gate a, drain b)/(diodes on a)
* state = v(a) - v(b) is negative below the rising trip and positive above the falling trip.
*
*   cw1  I_B = 100 nA, pair 2 wi units a side, each load device 4 ml units in series, r_rise 3, r_fall 2
*   cw2  as cw1 with r_fall = 2/3, so both trips are positive
*   cu1  I_B = 20 nA, pair 1 wi unit a side, each load device 1 ml unit, r_rise 3, r_fall 2
*   cs1  I_B = 10 uA, pair 1 wi unit a side, each load device 1 wi unit, r_rise 3, r_fall 2
*   cr1  I_B = 100 nA, pair 2 wi units a side, ml loads: diodes of 4 (b) and 8 (a) units,
*        r_rise = 5/4 and r_fall = 7/8, the trips of architecture section 3.2
* At 0 C cw1 and cw2 come close to the law's assumption: the cross-coupled device saturates
* before the diode on its drain carries a noticeable share of the node's current. A load device of 4 ml units
* in series has a quarter of one unit's I0. cu1 is the same stage with single ml units and
* cs1 is in strong inversion.
*
* Hand values (sizing/weakinv.tcl): in weak inversion, rising +n UT ln(r_rise), falling
* -n UT ln(r_fall), n of the P wi unit from sizing/units.fixture, and the same with the
* loads' I0 (trips-loads; a stack of 4 ml units taken as a quarter of one unit's I0); in
* strong inversion +-sqrt(2 I_B/beta) (sqrt(r) - 1)/sqrt(1 + r), beta of one P wi unit fitted here.
* Figures, mV, at 0 and 85 C: each comparator's rising trip from a DC sweep of its own vd =
* inp - inn up from -150 mV, and its falling trip from a sweep down from +150 mV, 0.1 mV
* steps (cr1 +-40 mV, 0.02 mV steps), as the zero crossing of its state. beta_rise and beta_fall (uA/V2) of one P wi unit,
* 2 (d sqrt(I)/dV_SG)^2 between the input currents at cs1's trips (I_B/4 and 3 I_B/4,
* I_B/3 and 2 I_B/3), at V_SD = 0.5 V.
* Each comparator has a vd of its own. A step past a trip fails to converge and ngspice
* solves the whole circuit afresh, which can flip another comparator's state.
.lib cornerMOSlv.lib mos_tt

* 4 ml units in series
.subckt nstack d g s
X1 d g m1 s sg13_lv_nmos w=4u l=20u ng=1 m=1
X2 m1 g m2 s sg13_lv_nmos w=4u l=20u ng=1 m=1
X3 m2 g m3 s sg13_lv_nmos w=4u l=20u ng=1 m=1
X4 m3 g s s sg13_lv_nmos w=4u l=20u ng=1 m=1
.ends nstack

Vdd vdd 0 1.2

* cw1
Vdw1 vdw1 0 0
Vcw1 cmw1 0 0.4
Epw1 inpw1 cmw1 vdw1 0 0.5
Enw1 innw1 cmw1 vdw1 0 -0.5
Iw1 vdd tw1 100n
XPw1a1 aw1 innw1 tw1 tw1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw1a2 aw1 innw1 tw1 tw1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw1b1 bw1 inpw1 tw1 tw1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw1b2 bw1 inpw1 tw1 tw1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XDw1a aw1 aw1 0 nstack
XDw1b bw1 bw1 0 nstack
XFw1a1 bw1 aw1 0 nstack
XFw1a2 bw1 aw1 0 nstack
XRw1b1 aw1 bw1 0 nstack
XRw1b2 aw1 bw1 0 nstack
XRw1b3 aw1 bw1 0 nstack

* cw2
Vdw2 vdw2 0 0
Vcw2 cmw2 0 0.4
Epw2 inpw2 cmw2 vdw2 0 0.5
Enw2 innw2 cmw2 vdw2 0 -0.5
Iw2 vdd tw2 100n
XPw2a1 aw2 innw2 tw2 tw2 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw2a2 aw2 innw2 tw2 tw2 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw2b1 bw2 inpw2 tw2 tw2 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPw2b2 bw2 inpw2 tw2 tw2 sg13_lv_pmos w=16u l=5u ng=1 m=1
XDw2a1 aw2 aw2 0 nstack
XDw2a2 aw2 aw2 0 nstack
XDw2a3 aw2 aw2 0 nstack
XDw2b bw2 bw2 0 nstack
XFw2a1 bw2 aw2 0 nstack
XFw2a2 bw2 aw2 0 nstack
XRw2b1 aw2 bw2 0 nstack
XRw2b2 aw2 bw2 0 nstack
XRw2b3 aw2 bw2 0 nstack

* cu1
Vdu1 vdu1 0 0
Vcu1 cmu1 0 0.4
Epu1 inpu1 cmu1 vdu1 0 0.5
Enu1 innu1 cmu1 vdu1 0 -0.5
Iu1 vdd tu1 20n
XPu1a au1 innu1 tu1 tu1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPu1b bu1 inpu1 tu1 tu1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XDu1a au1 au1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDu1b bu1 bu1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFu1a1 bu1 au1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFu1a2 bu1 au1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRu1b1 au1 bu1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRu1b2 au1 bu1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRu1b3 au1 bu1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1

* cs1, inputs at 0.2 V so that the pair stays saturated
Vds1 vds1 0 0
Vcs1 cms1 0 0.2
Eps1 inps1 cms1 vds1 0 0.5
Ens1 inns1 cms1 vds1 0 -0.5
Is1 vdd ts1 10u
XPs1a as1 inns1 ts1 ts1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPs1b bs1 inps1 ts1 ts1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XDs1a as1 as1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XDs1b bs1 bs1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XFs1a1 bs1 as1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XFs1a2 bs1 as1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XRs1b1 as1 bs1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XRs1b2 as1 bs1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
XRs1b3 as1 bs1 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1

* cr1
Vdr1 vdr1 0 0
Vcr1 cmr1 0 0.4
Epr1 inpr1 cmr1 vdr1 0 0.5
Enr1 innr1 cmr1 vdr1 0 -0.5
Ir1 vdd tr1 100n
XPr1a1 ar1 innr1 tr1 tr1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPr1a2 ar1 innr1 tr1 tr1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPr1b1 br1 inpr1 tr1 tr1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XPr1b2 br1 inpr1 tr1 tr1 sg13_lv_pmos w=16u l=5u ng=1 m=1
XDr1a1 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a2 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a3 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a4 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a5 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a6 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a7 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1a8 ar1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1b1 br1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1b2 br1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1b3 br1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XDr1b4 br1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a1 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a2 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a3 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a4 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a5 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a6 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XFr1a7 br1 ar1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRr1b1 ar1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRr1b2 ar1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRr1b3 ar1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRr1b4 ar1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
XRr1b5 ar1 br1 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1

* one P wi unit for beta
Vsb sb 0 1.2
Vgb gb 0 0.4
Vdb db 0 0.7
XPbeta db gb sb sb sg13_lv_pmos w=16u l=5u ng=1 m=1

.control
set num_threads = 1
foreach celsius 0 85
  option temp = $celsius

  * fit beta
  dc Vgb 0.8 0 -0.5m
  let root_current = sqrt(i(Vdb))
  let rise_low = sqrt(2.5u)
  let rise_high = sqrt(7.5u)
  let fall_low = sqrt(10u/3)
  let fall_high = sqrt(20u/3)
  meas dc v_rise_low when root_current=rise_low
  meas dc v_rise_high when root_current=rise_high
  meas dc v_fall_low when root_current=fall_low
  meas dc v_fall_high when root_current=fall_high
  let beta_rise = 1e6*2*((rise_high - rise_low)/(v_rise_low - v_rise_high))^2
  let beta_fall = 1e6*2*((fall_high - fall_low)/(v_fall_low - v_fall_high))^2
  echo "trips $celsius C: beta_rise $&beta_rise beta_fall $&beta_fall uA/V2"

  * sweep each comparator up and down
  foreach name w1 w2 u1 s1
    dc Vd$name -150m 150m 0.1m
    let state = v(a$name) - v(b$name)
    meas dc rise when state=0 rise=1
    let rise_mv = 1e3*rise
    set rise_text = $&rise_mv

    dc Vd$name 150m -150m -0.1m
    let state = v(a$name) - v(b$name)
    meas dc fall when state=0 fall=1
    let fall_mv = 1e3*fall
    echo "trips $celsius C: c$name rise $rise_text fall $&fall_mv mV"
  end

  * cr1, finer steps
  dc Vdr1 -40m 40m 0.02m
  let state = v(ar1) - v(br1)
  meas dc rise when state=0 rise=1
  let rise_mv = 1e3*rise
  set rise_text = $&rise_mv

  dc Vdr1 40m -40m -0.02m
  let state = v(ar1) - v(br1)
  meas dc fall when state=0 fall=1
  let fall_mv = 1e3*fall
  echo "trips $celsius C: cr1 rise $rise_text fall $&fall_mv mV"
end
.endc
.end
