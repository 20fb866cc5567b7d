ota_wr_wide_dc: DC gain, output range, input common-mode range and supply of ota_wr_wide
* Tail current I_B = ibias from the rows into the tail node ib; the sinks' current I_S = max(I_B,
* 10 nA) into ibn, 26 times the nl unit's V_GS = 0 current at ff_85 at the least. Each output is
* held by a source that measures its current, so gain = gm/gout with
*   gm   = dI_out/dvd from vd = +-0.5 mV (vd = inp - inn, centred on the input level)
*   gout = -dI_out/dV_out at vd = 0
* Figures:
*   gain_db_w              20*log10(gm/gout) with inputs and output at vref = 0.4 V
*   out_lo_w, out_hi_w     the output voltages, either side of vref, where the gain falls to
*                          49.5 dB (inputs at vref); 0 V or 1.2 V where it holds to the sweep's end.
*                          49.5 dB is a DC error 1/A of 1/300: a background move of 150 mV at the
*                          input leaves 0.5 mV at the output (doc/ota_wr.md)
*   icmr_lo_w, icmr_hi_w   the input levels, either side of vref, where gm falls to 90 % of its
*                          value at vref, with the output held at the input level as in a
*                          follower and the tail fed by a P ml mirror output; 0 V or 1.2 V where
*                          it holds to the sweep's end
*   supply_na              current from the supply into the cell and its two bias ports, inputs
*                          and output at vref: I(vdd) of the first copy, whose bias sources hang
*                          from its own supply
*   supply_excess_na       supply_na less 4.5 I_B + 3 max(0, I_S - I_B), the budget of a folded
*                          cell whose sinks carry more than the tail
* Hand check of supply: ib carries I_B, ibn I_S, and the P mirror I_S - I_B/2 a side, so the
* supply is 3 I_S: 30 nA at I_B = 5 nA, 60 nA at 20 nA.
* Hand check of gain: the plain cell's gain less the well input's degeneration, gm falling from
* I_B/(2 n UT) to I_B/(2 m UT), m/n about 5: 60 to 70 dB less 14 dB.
.param isink = {max(ibias, 10n)}

Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0
Vset set 0 0.4

* ota_wr_wide, output held at set, its own supply
Ep1 inp1 cm vd 0 0.5
En1 inn1 cm vd 0 -0.5
Ib1 vdd1 ib1 {ibias}
Is1 vdd1 ibn1 {isink}
Vo1 out1 set 0
X1 inp1 inn1 out1 ib1 ibn1 vdd1 0 ota_wr_wide

* ota_wr_wide again, output held at the input level. Its tail current comes from a P ml mirror
* output, as in the receiver's bias block, so that the input range's upper end counts the
* headroom that output device needs above the tail node.
Ep3 inp3 cm vd 0 0.5
En3 inn3 cm vd 0 -0.5
Ib3 bd3 0 {ibias}
XB3d bd3 bd3 vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XB3 ib3 bd3 vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
Is3 vdd ibn3 {isink}
Vo3 out3 cm 0
X3 inp3 inn3 out3 ib3 ibn3 vdd 0 ota_wr_wide

.control
* least gain of the output range
let amin = 49.5

* sweep the output, inputs at vref
alter vd dc = 0.5m
dc vset 0 1.2 2m
let ip1 = i(vo1)
alter vd dc = -0.5m
dc vset 0 1.2 2m
let in1 = i(vo1)
alter vd dc = 0
dc vset 0 1.2 2m
let vo = v(set)
let gm1 = (dc1.ip1 - dc2.in1)/1m
let gout1 = deriv(i(vo1))
let a1 = 20*log10(abs(gm1/gout1))

* measure gain, output range and supply
* A range that holds to the end of the sweep ends there: 0 V or 1.2 V.
meas dc gain_db_w find a1 at=0.4
* Where the gain at vref is under 49.5 dB there is no output range, and neither figure is printed.
if gain_db_w ge amin
  let low_part = a1 + 1e3*(vo gt 0.4)
  if vecmin(low_part) ge amin
    let out_lo_w = 0
    echo "out_lo_w = $&out_lo_w"
  else
    meas dc out_lo_w when a1=$&amin cross=last from=0 to=0.4
  end
  let high_part = a1 + 1e3*(vo lt 0.4)
  if vecmin(high_part) ge amin
    let out_hi_w = 1.2
    echo "out_hi_w = $&out_hi_w"
  else
    meas dc out_hi_w when a1=$&amin cross=1 from=0.4 to=1.2
  end
end
meas dc supply find i(vdd1) at=0.4
let supply_na = -1e9*supply
let excess = @is1[dc] - @ib1[dc]
let budget_na = 1e9*(4.5*@ib1[dc] + 1.5*(excess + abs(excess)))
let supply_excess_na = supply_na - budget_na
echo "supply_na = $&supply_na"
echo "supply_excess_na = $&supply_excess_na"

* sweep the input level, output following it
alter vd dc = 0.5m
dc vcm 0 1.2 2m
let ip3 = i(vo3)
alter vd dc = -0.5m
dc vcm 0 1.2 2m
let gm3 = (dc4.ip3 - i(vo3))/1m

* measure input range
meas dc gm3_ref find gm3 at=0.4
let gm3_90 = 0.9*gm3_ref
let vin = v(cm)
let low_part = gm3 + 1*(vin gt 0.4)
if vecmin(low_part) ge gm3_90
  let icmr_lo_w = 0
  echo "icmr_lo_w = $&icmr_lo_w"
else
  meas dc icmr_lo_w when gm3=$&gm3_90 cross=last from=0 to=0.4
end
let high_part = gm3 + 1*(vin lt 0.4)
if vecmin(high_part) ge gm3_90
  let icmr_hi_w = 1.2
  echo "icmr_hi_w = $&icmr_hi_w"
else
  meas dc icmr_hi_w when gm3=$&gm3_90 cross=1 from=0.4 to=1.2
end
.endc
.end
