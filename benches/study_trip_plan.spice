study_trip_plan: the comparator's three trip plans at tt_0, tt_85 and ff_85, against sizing/weakinv.tcl
* A check deck of the trip plan (trips-units, trips-imbalance), not a signed-off block, so its
* tails, bias currents, injected currents and the output state of cb are ideal. Every comparator has
* a P-input pair of two P wi units a side, its n-wells at the tail, input devices on inn (drain
* of side a) and inp (drain of side b). The state is negative below the rising trip and positive
* above the falling trip.
*
*   ca  Allen-Holberg with N loads, I_B = 150 nA: trip mirrors of the long narrow N unit vl
*       (0.5/200 um), r_rise = 5/4 (5 on gate b, drain a, over 4 diodes on b), r_fall = 7/8
*       (7 on gate a, drain b, over 8 diodes on a); state = v(aa) - v(ba).
*   cc  the same latch folded onto P loads, I_B = I_S = 100 nA: each pair drain is a fold node
*       with a sink of four nl units (a copy of a four-unit diode at an ideal I_S) and an N cn
*       cascode (gate at 0.35 V) up to its P load node. P ml trip mirrors, r_rise = 5/4 (5 on gate pa, drain pb, over 4 diodes on pa) and
*       r_fall = 7/8 (7 on gate pb, drain pa, over 8 diodes on pb); state = v(pac) - v(pbc).
*   cb  cc's folded stage with a 1:1 P ml mirror of single units (diode on pa, output pb) and
*       no latch, I_B = I_S = 100 nA. A tail imbalance sets the trips: 10 nA into fold node b, and
*       2.5 nA steered by the output state into fold node b while OUT is low and into fold node
*       a while it is high. The state's inverter is ideal, switching at pb = 0.6 V, and 20 fF
*       stands for its gate and the node's wiring; state = 0.6 V - v(pbb).
*
* Hand values (sizing/weakinv.tcl): ca and cc from trips-units with each load unit's n and I0
* fitted below 1 nA (sizing/units.fixture), cb from trips-imbalance.
* Figures, mV, at 0 and 85 C: each rising trip from a DC sweep of vd = inp - inn up from
* -30 mV, each falling trip from a sweep down from +30 mV, 0.02 mV steps, as the zero crossing
* of the state. Then the delay: vd rests 3 mV below the falling trip, steps in 200 ns to 3 mV
* above the rising trip, and back after 150 us (cb: 40 us, and again with 6 mV); each delay runs
* from the step's middle to the state's zero crossing, and none is printed where the state did
* not cross. The deck is at mos_tt; its copy at mos_ff gives ff_0 and ff_85.
* A step past a trip fails to converge and ngspice solves the whole circuit afresh, so each
* comparator has a vd of its own.
.lib cornerMOSlv.lib mos_tt

.subckt pwi d g s
X1 d g s s sg13_lv_pmos w=16u l=5u ng=1 m=1
.ends pwi

.subckt pml d g s
X1 d g s s sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends pml

.subckt nvl d g
X1 d g 0 0 sg13_lv_nmos w=0.5u l=200u ng=1 m=1
.ends nvl

.subckt nnl d g
X1 d g 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
.ends nnl

.subckt ncn d g s
X1 d g s 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
.ends ncn

Vdd vdd 0 1.2
Vcn vcn 0 0.35

* ca
Vda vda 0 0
Vsa vsa vda pwl(0 0 1 0)
Vca cma 0 0.4
Epa inpa cma vsa 0 0.5
Ena inna cma vsa 0 -0.5
Ia vdd ta 150n
XPaa1 aa inna ta pwi
XPaa2 aa inna ta pwi
XPba1 ba inpa ta pwi
XPba2 ba inpa ta pwi
XDba1 ba ba nvl
XDba2 ba ba nvl
XDba3 ba ba nvl
XDba4 ba ba nvl
XDaa1 aa aa nvl
XDaa2 aa aa nvl
XDaa3 aa aa nvl
XDaa4 aa aa nvl
XDaa5 aa aa nvl
XDaa6 aa aa nvl
XDaa7 aa aa nvl
XDaa8 aa aa nvl
XRa1 aa ba nvl
XRa2 aa ba nvl
XRa3 aa ba nvl
XRa4 aa ba nvl
XRa5 aa ba nvl
XFa1 ba aa nvl
XFa2 ba aa nvl
XFa3 ba aa nvl
XFa4 ba aa nvl
XFa5 ba aa nvl
XFa6 ba aa nvl
XFa7 ba aa nvl

* cc
Vdc vdc 0 0
Vsc vsc vdc pwl(0 0 1 0)
Vcc cmc 0 0.4
Epc inpc cmc vsc 0 0.5
Enc innc cmc vsc 0 -0.5
Ic vdd tc 100n
XPac1 fac innc tc pwi
XPac2 fac innc tc pwi
XPbc1 fbc inpc tc pwi
XPbc2 fbc inpc tc pwi
ISc vdd sc 100n
XSc1 sc sc nnl
XSc2 sc sc nnl
XSc3 sc sc nnl
XSc4 sc sc nnl
XSac1 fac sc nnl
XSac2 fac sc nnl
XSac3 fac sc nnl
XSac4 fac sc nnl
XSbc1 fbc sc nnl
XSbc2 fbc sc nnl
XSbc3 fbc sc nnl
XSbc4 fbc sc nnl
XKac pac vcn fac ncn
XKbc pbc vcn fbc ncn
XDac1 pac pac vdd pml
XDac2 pac pac vdd pml
XDac3 pac pac vdd pml
XDac4 pac pac vdd pml
XDbc1 pbc pbc vdd pml
XDbc2 pbc pbc vdd pml
XDbc3 pbc pbc vdd pml
XDbc4 pbc pbc vdd pml
XDbc5 pbc pbc vdd pml
XDbc6 pbc pbc vdd pml
XDbc7 pbc pbc vdd pml
XDbc8 pbc pbc vdd pml
XRc1 pbc pac vdd pml
XRc2 pbc pac vdd pml
XRc3 pbc pac vdd pml
XRc4 pbc pac vdd pml
XRc5 pbc pac vdd pml
XFc1 pac pbc vdd pml
XFc2 pac pbc vdd pml
XFc3 pac pbc vdd pml
XFc4 pac pbc vdd pml
XFc5 pac pbc vdd pml
XFc6 pac pbc vdd pml
XFc7 pac pbc vdd pml

* cb
Vdb vdb 0 0
Vsb vsb vdb pwl(0 0 1 0)
Vcb cmb 0 0.4
Epb inpb cmb vsb 0 0.5
Enb innb cmb vsb 0 -0.5
Ib vdd tb 100n
XPab1 fab innb tb pwi
XPab2 fab innb tb pwi
XPbb1 fbb inpb tb pwi
XPbb2 fbb inpb tb pwi
ISb vdd sb 100n
XSb1 sb sb nnl
XSb2 sb sb nnl
XSb3 sb sb nnl
XSb4 sb sb nnl
XSab1 fab sb nnl
XSab2 fab sb nnl
XSab3 fab sb nnl
XSab4 fab sb nnl
XSbb1 fbb sb nnl
XSbb2 fbb sb nnl
XSbb3 fbb sb nnl
XSbb4 fbb sb nnl
XKab pab vcn fab ncn
XKbb pbb vcn fbb ncn
XDab pab pab vdd pml
XMbb pbb pab vdd pml
Cbb pbb 0 20f
Bob outb 0 V = 0.5 * (1 - tanh((v(pbb) - 0.6) / 0.01))
IFbb vdd fbb 10n
BHbb vdd fbb I = 2.5n * (1 - v(outb))
BHab vdd fab I = 2.5n * v(outb)

.control
set num_threads = 1
foreach celsius 0 85
  option temp = $celsius

  * ca: trips
  dc Vda -30m 30m 0.02m
  let state = v(aa) - v(ba)
  meas dc rise when state=0 rise=1
  let rise_mv = 1e3*rise
  set rise_text = $&rise_mv
  dc Vda 30m -30m -0.02m
  let state = v(aa) - v(ba)
  meas dc fall when state=0 fall=1
  let fall_mv = 1e3*fall
  set fall_text = $&fall_mv
  echo "trip_plan $celsius C: ca rise $rise_text fall $fall_text mV"

  * ca: delay, 3 mV past each trip
  let steps = vector(10)
  let steps[0] = 0
  let steps[1] = $fall_text * 1e-3 - 3m
  let steps[2] = 20u
  let steps[3] = $fall_text * 1e-3 - 3m
  let steps[4] = 20.2u
  let steps[5] = $rise_text * 1e-3 + 3m
  let steps[6] = 170u
  let steps[7] = $rise_text * 1e-3 + 3m
  let steps[8] = 170.2u
  let steps[9] = $fall_text * 1e-3 - 3m
  alter @Vsa[pwl] = steps
  tran 20n 320u
  let state = v(aa) - v(ba)
  meas tran up when state=0 rise=1 from=20u
  meas tran down when state=0 fall=1 from=170u
  let up_us = 1e6*(up - 20.1u)
  let down_us = 1e6*(down - 170.1u)
  echo "trip_plan $celsius C: ca delay rise $&up_us fall $&down_us us"
  let steps = vector(4)
  let steps[1] = 0
  let steps[2] = 1
  let steps[3] = 0
  alter @Vsa[pwl] = steps

  * cc: trips
  dc Vdc -30m 30m 0.02m
  let state = v(pac) - v(pbc)
  meas dc rise when state=0 rise=1
  let rise_mv = 1e3*rise
  set rise_text = $&rise_mv
  dc Vdc 30m -30m -0.02m
  let state = v(pac) - v(pbc)
  meas dc fall when state=0 fall=1
  let fall_mv = 1e3*fall
  set fall_text = $&fall_mv
  echo "trip_plan $celsius C: cc rise $rise_text fall $fall_text mV"

  * cc: delay, 3 mV past each trip
  let steps = vector(10)
  let steps[0] = 0
  let steps[1] = $fall_text * 1e-3 - 3m
  let steps[2] = 20u
  let steps[3] = $fall_text * 1e-3 - 3m
  let steps[4] = 20.2u
  let steps[5] = $rise_text * 1e-3 + 3m
  let steps[6] = 170u
  let steps[7] = $rise_text * 1e-3 + 3m
  let steps[8] = 170.2u
  let steps[9] = $fall_text * 1e-3 - 3m
  alter @Vsc[pwl] = steps
  tran 20n 320u
  let state = v(pac) - v(pbc)
  meas tran up when state=0 rise=1 from=20u
  meas tran down when state=0 fall=1 from=170u
  let up_us = 1e6*(up - 20.1u)
  let down_us = 1e6*(down - 170.1u)
  echo "trip_plan $celsius C: cc delay rise $&up_us fall $&down_us us"
  let steps = vector(4)
  let steps[1] = 0
  let steps[2] = 1
  let steps[3] = 0
  alter @Vsc[pwl] = steps

  * cb: trips
  dc Vdb -30m 30m 0.02m
  let state = 0.6 - v(pbb)
  meas dc rise when state=0 rise=1
  let rise_mv = 1e3*rise
  set rise_text = $&rise_mv
  dc Vdb 30m -30m -0.02m
  let state = 0.6 - v(pbb)
  meas dc fall when state=0 fall=1
  let fall_mv = 1e3*fall
  set fall_text = $&fall_mv
  echo "trip_plan $celsius C: cb rise $rise_text fall $fall_text mV"

  * cb: delay, 3 and 6 mV past each trip
  foreach overdrive 3 6
    let steps = vector(10)
    let steps[0] = 0
    let steps[1] = ($fall_text - $overdrive) * 1e-3
    let steps[2] = 20u
    let steps[3] = ($fall_text - $overdrive) * 1e-3
    let steps[4] = 20.2u
    let steps[5] = ($rise_text + $overdrive) * 1e-3
    let steps[6] = 60u
    let steps[7] = ($rise_text + $overdrive) * 1e-3
    let steps[8] = 60.2u
    let steps[9] = ($fall_text - $overdrive) * 1e-3
    alter @Vsb[pwl] = steps
    tran 20n 100u
    let state = 0.6 - v(pbb)
    meas tran up when state=0 rise=1 from=20u
    meas tran down when state=0 fall=1 from=60u
    let up_us = 1e6*(up - 20.1u)
    let down_us = 1e6*(down - 60.1u)
    echo "trip_plan $celsius C: cb delay $overdrive mV rise $&up_us fall $&down_us us"
  end
  let steps = vector(4)
  let steps[1] = 0
  let steps[2] = 1
  let steps[3] = 0
  alter @Vsb[pwl] = steps
end
.endc
.end
