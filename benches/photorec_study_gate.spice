photorec_study_gate: what the gate capacitors of photorec_ntap do to the drops at 3 uA
* A study, run by hand with ngspice beside the kit's .spiceinit and benches/stimulus.spice; the
* corner is the .lib and .temp lines below. Four copies of the receptor's schematic, each with its
* own photodiode (cj and the locked pulse train on 3 uA), differ only at the gate:
*   held  the gate driven by an ideal buffer from a cp diode of its own at I_b, as a stiff bias
*   none  the cp diode alone, 3 MOhm at I_b = 10 nA
*   one   the cp diode and one wi capacitor unit
*   two   the cp diode and two wi capacitor units, as drawn
* When vph falls, the log element's gate capacitance pulls a soft gate down with it, and vph
* falls by that much more until the diode restores the gate. Hand estimate by gate area alone
* (ML 20 um2, a wi unit 80 um2): one unit leaves the gate a fifth of the pull it has alone, and
* two a ninth. Both ML's coupling to its source and the wi units' capacitance at V_SG = 0.2 to
* 0.4 V, near their threshold, are fractions of their gates' C_ox, so this is only a guide.
* Printed: "gate_study CASE p1_3u_mv= leak_3u_mv=", the drop of vph under amp 1 and under the
* leak's pulses, vph before the train less its least value over four pulses, as photorec_pulse;
* and at the operating point the gate current that the two wi units pass into the gate, and that
* of one wi N unit with its gate at 1.0 V over source, drain and body at vss, the capacitor that
* would hold the gate in full inversion.
.lib cornerMOSlv.lib mos_tt
.temp 0
.include stimulus.spice

.param ibg = 3u
.param leak = 0
.param ib = 10n

Vdd vdd 0 1.2

.subckt receptor ph gate vdd
XML vdd gate ph 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
Cpd ph 0 {cj}
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + (1 - leak) + leak*leak_frac*amp_full)} {t_start}
+ {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
.ends receptor

* held: a quiet cp diode, buffered
Ir rep 0 {ib}
XPr rep rep vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
Eheld held 0 rep 0 1
Xheld ph_held held vdd receptor

* none
In none 0 {ib}
XPn none none vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
Xnone ph_none none vdd receptor

* one
Io one 0 {ib}
XPo one one vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XCo vdd one vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
Xone ph_one one vdd receptor

* two
It two 0 {ib}
XPt two two vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
Vcap two two_cap 0
XCt1 vdd two_cap vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
XCt2 vdd two_cap vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
Xtwo ph_two two vdd receptor

* an N unit as the gate's capacitor to vss
Vn ncap 0 1.0
XNc 0 ncap 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1

.control
set num_threads = 1

* gate currents
op
let p_gate = 1e12*(-i(vcap))
let n_gate = 1e9*(-i(vn))
echo "gate_study wi_p_gate_pa=$&p_gate wi_n_gate_na=$&n_gate"

* amp 1
alterparam leak = 0
reset
tran 20n 214u 0 20n
foreach case held none one two
  meas tran before find v(ph_$case) at=99u
  meas tran low min v(ph_$case) from=100u to=214u
  let p = 1e3*(before - low)
  set p_$case = $&p
end

* leak
alterparam leak = 1
reset
tran 20n 214u 0 20n
foreach case held none one two
  meas tran before find v(ph_$case) at=99u
  meas tran low min v(ph_$case) from=100u to=214u
  let l = 1e3*(before - low)
  set l_$case = $&l
end

* print
echo "gate_study held p1_3u_mv=$p_held leak_3u_mv=$l_held"
echo "gate_study none p1_3u_mv=$p_none leak_3u_mv=$l_none"
echo "gate_study one p1_3u_mv=$p_one leak_3u_mv=$l_one"
echo "gate_study two p1_3u_mv=$p_two leak_3u_mv=$l_two"
.endc
.end
