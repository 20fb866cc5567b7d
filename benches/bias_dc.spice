bias_dc: reference current, its outputs, supply dependence, start-up current and supply of bias
* The outputs are held where their consumers hold them: ib (an OTA's tail node) at 0.8 V, ibn and
* io (an nl diode inside an OTA) at 0.3 V, iph (the photoreceptor's gate) at 0.9 V. I_ref is the
* current of the ml output ib.
*
* Hand calculation. In the EKV model a unit's drain current is I_spec (F(v_p - v_s) - F(v_p - v_d))
* with F(x) = ln^2(1 + exp(x/2)), voltages in UT, and I_spec = 2 n mu Cox (W/L) UT^2. The pair in
* weak inversion puts r at v_r = ln K below vdd (K = 4, both wells at vdd). The gate diode RD
* carries I = I_spec F(v_p) and the triode device RA, RB (a = 2 units) the same I =
* a I_spec (F(v_p) - F(v_p - v_r)), so F(v_p - ln K) = (1 - 1/a) F(v_p) = F(v_p)/2, which gives
* v_p = 3.436 and
*   I_ref = q I_spec(pl),  q = F(3.436) = 3.546.
* No threshold enters, so I_ref/(n UT) goes as q mu Cox (W/L) UT. With the mobility as T^-1.5
* the temperature term would fall 13 % from 0 to 85 C; the pl unit's I_spec fitted below rises
* instead 1.55 times (the kit's P mobility falls only about as T^-0.6 in this unit) against
* UT^2's 1.72, and 13 to 17 % from ss to ff, so the hand value q I_spec/(n UT) spreads about 1.3
* over the six corners. The pair (ml, I_spec about 40 nA) runs at IC 0.2 to 0.3, where v_r
* exceeds ln K, the more so the lower I_spec(pl), so the drawn I_ref lies some 10 to 20 % above
* q I_spec, most at ss_0, and spreads less than the hand value.
* I_spec(pl) is fitted here on one pl unit (source and well at 1.2 V, drain at 0): n from the
* steepest slope of ln I over V_SG, and I_spec the current where gm n UT/I falls to F'/F at
* F = 1, 0.632.
* With I_ref near 10 nA the block draws 3 I_ref in its three branches, about 30 to 40 nA, against
* its share of 300 nA at ff_85. The start-up device SU sits at V_SG = vdd - v(z) once z has
* charged, so it passes a cp unit's V_GS = 0 current, 47 pA at ff_85.
* Figures:
*   iref_na, ibn_na, io_na, iph_na   the four outputs (nA), iph drawn out of the port
*   n_pair, gb_ns      n of one ml pair unit at I_ref/2 (well at its source, as an OTA's pair),
*                      and I_ref/(n UT), twice the gm of an OTA pair whose tail takes I_ref (nS)
*   ispec_na, iref_hand_na, iref_hand_ratio   I_spec(pl), q I_spec, and I_ref over it
*   iref_lv_na, iref_hv_na, vdd_dev_pct   I_ref at vdd 1.08 and 1.32 V, and the larger move
*                      from I_ref at 1.2 V, in %
*   istart_na          the start-up devices' current (SU and SC), from replicas biased at the
*                      block's own z, x and y
*   supply_na          current from vdd into the block less its three P outputs
*   nl_least_na        the least current of an nl device: I_ref (each mirror branch) or iph

Vdd vdd 0 {vdd}
Vib ib 0 0.8
Vibn ibn 0 0.3
Vio io 0 0.3
Viph iph 0 0.9
But ut 0 V='8.617333262e-5*(temper + 273.15)'

X1 ib ibn io iph vdd 0 bias

* fit of n: one ml pair unit, well at its source, drain 0.3 V below it
Vfs fs 0 0.9
Vfg fs fg 0
Vfd fd 0 0.6
Xfit fd fg fs fs sg13_lv_pmos w=4u l=20u ng=1 m=1

* fit of I_spec: one pl unit, saturated
Vps ps 0 1.2
Vpg ps pg 0
Xspec 0 pg ps ps sg13_lv_pmos w=0.4u l=40u ng=1 m=1

* replicas of the start-up devices SU (gate z, drain y) and SC (gate x, drain z)
Vrs rs 0 1.2
Vrsg rsg 0 0
Vrsd rsd 0 0
Xsu rsd rsg rs rs sg13_lv_pmos w=1u l=5u ng=1 m=1
Vrcs rcs 0 1.2
Vrcg rcg 0 0
Vrcd rcd 0 0
Xsc rcd rcg rcs rcs sg13_lv_pmos w=1u l=5u ng=1 m=1

.control
set num_threads = 1

* operating point at vdd
op
let iref_na = 1e9*i(vib)
let ibn_na = 1e9*i(vibn)
let io_na = 1e9*i(vio)
let iph_na = -1e9*i(viph)
let supply_na = -1e9*i(vdd) - iref_na - ibn_na - io_na
let nl_least_na = iref_na
if iph_na < iref_na
  let nl_least_na = iph_na
end
echo "iref_na = $&iref_na"
echo "ibn_na = $&ibn_na"
echo "io_na = $&io_na"
echo "iph_na = $&iph_na"
echo "supply_na = $&supply_na"
echo "nl_least_na = $&nl_least_na"
set vnom = $&v(vdd)
set iref = $&iref_na
set kt = $&v(ut)

* start-up replicas at the block's own nodes
alter vrs dc = $vnom
alter vrsg dc = $&v(x1.z)
alter vrsd dc = $&v(x1.y)
alter vrcs dc = $vnom
alter vrcg dc = $&v(x1.x)
alter vrcd dc = $&v(x1.z)
alter vdd dc = $vnom
op
let istart_na = -1e9*(i(vrs) + i(vrcs))
let vz = v(x1.z)
echo "vz = $&vz"
echo "istart_na = $&istart_na"

* n of a pair unit at I_ref/2
dc vfg 0 0.8 0.1m
let ilo = 0.95e-9*$iref/2
let ihi = 1.05e-9*$iref/2
meas dc vsg_lo when i(vfd)=$&ilo
meas dc vsg_hi when i(vfd)=$&ihi
let n_pair = (vsg_hi - vsg_lo)/($kt*ln(1.05/0.95))
let gb_ns = $iref/(n_pair*$kt)
echo "n_pair = $&n_pair"
echo "gb_ns = $&gb_ns"

* I_spec of a pl unit: the last crossing is taken, because near V_SG = 0 the drain's junction
* current flattens the curve and the derivative's noise can cross too
dc vpg 0 1.0 1m
let ip = -i(vps)
let gi = deriv(ln(ip))*$kt
let n_pl = 1/maximum(gi)
let slope = gi*n_pl
meas dc vspec when slope=0.632 fall=last
meas dc ispec find ip at=vspec
let ispec_na = 1e9*ispec
let iref_hand_na = 3.546*ispec_na
let iref_hand_ratio = $iref/iref_hand_na
echo "n_pl = $&n_pl"
echo "ispec_na = $&ispec_na"
echo "iref_hand_na = $&iref_hand_na"
echo "iref_hand_ratio = $&iref_hand_ratio"

* supply dependence
alter vdd dc = 1.08
op
let iref_lv_na = 1e9*i(vib)
echo "iref_lv_na = $&iref_lv_na"
set iref_lv = $&iref_lv_na
alter vdd dc = 1.32
op
let iref_hv_na = 1e9*i(vib)
echo "iref_hv_na = $&iref_hv_na"
let dev_lv = abs($iref_lv/$iref - 1)
let dev_hv = abs(iref_hv_na/$iref - 1)
let vdd_dev_pct = 100*dev_lv
if dev_hv > dev_lv
  let vdd_dev_pct = 100*dev_hv
end
echo "vdd_dev_pct = $&vdd_dev_pct"
.endc
.end
