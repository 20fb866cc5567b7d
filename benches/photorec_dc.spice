photorec_dc: log receptor level, slope and drain headroom of photorec_ntap from 10 nA to 10 uA
* The photodiode is a current ibg out of PH beside its cj, as the specification's stimulus has
* it. The bias block's share is an nl output of an nl mirror that draws I_b = 10 nA out of ib.
* Hand calculation, weak inversion with the gate held: I = I0 exp((kappa V_G - V_S)/UT), so
* vph falls by UT ln 10 a decade, 54.2 mV at 0 C and 71.1 mV at 85 C. The gate sits at
* vdd - V_SG(PD), and the units fixture's cp fit at ff_85 (n = 1.289, i0 = 47.1 pA) gives
* V_SG = n UT ln(I_b/i0) = 1.289 * 30.86 mV * ln(10n/47.1p) = 213 mV. At 10 nA the log element
* sits near V_GS = 0 with its source 1 V over its body (its V_GS = 0 current at V_SB = 0 is
* 398 nA, and the body effect takes most of it back), so V_DS = vdd - vph is about V_SG(PD),
* 0.2 V or 6.5 UT, against the 4 UT that saturation needs. At 15 uA the element is in moderate
* inversion and the slope rises above UT ln 10: the EKV law gives UT sqrt(IC)/(1 - exp(-sqrt(IC)))
* a neper, 1.7 UT at IC = 1.5. The budget's study held the same element's gate at 1.0 V with an
* ideal source; that receptor runs beside the block here, and the slope at a given current does
* not depend on the gate's level, so the two must agree.
* Figures:
*   vph_10n ... vph_10u       vph at 10, 30, 100 and 300 nA and 1, 3 and 10 uA (V)
*   vgate                     the gate ib (V)
*   slope_30n_mv, slope_15u_mv  fall of vph a decade, from 0.9 and 1.1 times 30 nA and 15 uA
*   slope_30n_ratio, slope_15u_ratio  the same over UT ln 10 at the run's temperature
*   slope_15u_study_mv        the study receptor's slope at 15 uA
*   slope_15u_vs_study        slope_15u_mv over slope_15u_study_mv
*   vds_10n, vds_10n_ut       vdd - vph at 10 nA, in V and in UT
*   supply_na, bias_na        at 30 nA: current from vdd into the block less ibg, and the current
*                             that the bias sink draws out of ib
*   supply_excess_na          supply_na less bias_na

.options reltol=1e-6
.include stimulus.spice
.param ibg = 30n
.param ib = 10n

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Bt ut 0 V = 8.617333262e-5*(temper + 273.15)

* photodiode
Cpd ph 0 {cj}
Iph ph 0 DC {ibg}

* bias block's sink: an nl mirror
Iref vbias bd {ib}
XB0 bd bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XB1 sink bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
Vsink ib sink 0

X1 ph ib vdd 0 photorec_ntap

* the study's receptor, its gate held at 1.0 V
Vstudy study 0 1.0
XS vbias study phs 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
Is phs 0 DC {ibg}

.control
set num_threads = 1

* sweep ibg
foreach i 10n 30n 100n 300n 1u 3u 10u
  alterparam ibg = $i
  reset
  op
  let v = v(ph)
  echo "vph_$i = $&v"
  if $i eq 10n
    let vds_10n = v(vdd) - v(ph)
    let vds_10n_ut = vds_10n/v(ut)
    echo "vds_10n = $&vds_10n"
    echo "vds_10n_ut = $&vds_10n_ut"
  end
  if $i eq 30n
    let vgate = v(ib)
    let supply_na = 1e9*(-i(vdd) - 30n)
    let bias_na = 1e9*i(vsink)
    let supply_excess_na = supply_na - bias_na
    echo "vgate = $&vgate"
    echo "supply_na = $&supply_na"
    echo "bias_na = $&bias_na"
    echo "supply_excess_na = $&supply_excess_na"
  end
end

* slope at 30 nA
alterparam ibg = 27n
reset
op
let v_low = v(ph)
set v_low = $&v_low
alterparam ibg = 33n
reset
op
let slope_30n_mv = 1e3*($v_low - v(ph))/log10(1.1/0.9)
let slope_30n_ratio = slope_30n_mv/(1e3*v(ut)*ln(10))
echo "slope_30n_mv = $&slope_30n_mv"
echo "slope_30n_ratio = $&slope_30n_ratio"

* slope at 15 uA
alterparam ibg = 13.5u
reset
op
let v_low = v(ph)
let s_low = v(phs)
set v_low = $&v_low
set s_low = $&s_low
alterparam ibg = 16.5u
reset
op
let slope_15u_mv = 1e3*($v_low - v(ph))/log10(1.1/0.9)
let slope_15u_ratio = slope_15u_mv/(1e3*v(ut)*ln(10))
let slope_15u_study_mv = 1e3*($s_low - v(phs))/log10(1.1/0.9)
let slope_15u_vs_study = slope_15u_mv/slope_15u_study_mv
echo "slope_15u_mv = $&slope_15u_mv"
echo "slope_15u_ratio = $&slope_15u_ratio"
echo "slope_15u_study_mv = $&slope_15u_study_mv"
echo "slope_15u_vs_study = $&slope_15u_vs_study"
.endc
.end
