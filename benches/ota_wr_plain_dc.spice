ota_wr_plain_dc: offset and supply of ota_wr_plain as a follower
* Tail current I_B = ibias (5 and 10 nA from the rows) into ib, the sinks' current I_S = 2 I_B
* into ibn and the output stage's I_O = 8 I_B into io, as the splitter's drivers take them. The
* cell is a unity follower (out to inn), so its inner node o1 sits where the loop puts it; with
* its output held instead, o1 would run to a rail at the least offset.
* Figures:
*   vos_p_mv           inp - out at inp = 0.45 V, the splitter's reference: the input offset plus
*                      0.45 V over the gain, under 10 uV at 90 dB
*   supply_na          current from the supply into the cell and its three bias ports at 0.45 V
*   supply_excess_na   supply_na less 1.05 (3 I_S + 2 I_O): the cell's own current by hand, ib's
*                      I_B, ibn's I_S, the P mirror's I_S - I_B/2 a side, io's I_O into the
*                      output sink's diode and the output stage's I_O, with 5 % for the kit's
*                      leakage and the mirrors' errors
* Hand check of supply: 3*10 nA + 2*40 nA = 110 nA at I_B = 5 nA, 220 nA at 10 nA.
* Hand calculation of sigma(vos) at I_B = 5 nA, I_S = 10 nA, tt_0: the first stage is ota_wr_s1's
* with its pair and P mirror on cp units, so its terms are those of
* `tclsh sizing/size.tcl offset-ota-folded-units tt_0 5n 10n cp 5 nl 25 cp 5` (gm/I of each part
* from the unit fixture; the sinks weigh 2.41 and the P mirror 2.78 times the pair, whose side
* carries a quarter of the sinks' current):
*   pair 1.391, sinks 2.662, P mirror 3.867, current errors 1.464 mV: sigma = 5.11 mV
* The second stage's errors are divided by the first stage's gain and left out.
.param isink = {2*ibias}
.param iout = {8*ibias}

Vdd vdd 0 {vdd}
Vin inp 0 0.45
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Io1 vdd io1 {iout}
X1 inp out out ib1 ibn1 io1 vdd 0 ota_wr_plain

.control
op
let vos_p_mv = 1e3*(v(inp) - v(out))
let supply_na = -1e9*i(vdd)
let budget_na = 1.05e9*(3*@is1[dc] + 2*@io1[dc])
let supply_excess_na = supply_na - budget_na
echo "vos_p_mv = $&vos_p_mv"
echo "supply_na = $&supply_na"
echo "supply_excess_na = $&supply_excess_na"
.endc
.end
