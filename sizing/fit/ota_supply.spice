ota_supply: supply current of ota_wr_s1, ota_wr_wide and ota_wr_plain at each I_B, for the supply budget
* Each cell with its own supply, its bias ports fed from it as the bias block's P mirror outputs
* feed them, so I(vdd) counts every bias branch. Vis and Vio measure the currents into ibn and io.
* ota_wr_s1 and ota_wr_wide: both inputs and the output at 0.4 V (vref), so the output mirror is
* balanced, ib taking I_B and ibn I_S = max(I_B, 10 nA): I_B + I_S + 2 (I_S - I_B/2) = 3 I_S by hand.
* ota_wr_plain: a follower at 0.45 V, the splitter's reference, as its own benches run it, with
* I_S = 2 I_B and I_O = 8 I_B into io: 3 I_S for the folded stage and 2 I_O for io's diode and the
* output stage. sizing/fit/ota_supply.tcl sets the corner below and keeps each cell's biases.
.include ../../../blocks/ota_wr/ota_wr.spice
.lib cornerMOSlv.lib mos_ff
* ota_wr_plain's C_c is a cap_cmim; at DC its corner does not count
.lib cornerCAP.lib cap_typ
.temp 85
.param ib = 20n
.param is = {max(ib, 10n)}
.param isp = {2*ib}
.param iop = {8*ib}

Vss vss 0 0
Vin in 0 0.4
Vinp inp 0 0.45

* ota_wr_s1
Vdd1 vdd1 0 1.2
Vout1 out1 0 0.4
Iib1 vdd1 ib1 {ib}
Vis1 vdd1 is1 0
Iis1 is1 ibn1 {is}
X1 in in out1 ib1 ibn1 vdd1 vss ota_wr_s1

* ota_wr_wide
Vdd2 vdd2 0 1.2
Vout2 out2 0 0.4
Iib2 vdd2 ib2 {ib}
Vis2 vdd2 is2 0
Iis2 is2 ibn2 {is}
X2 in in out2 ib2 ibn2 vdd2 vss ota_wr_wide

* ota_wr_plain, a follower
Vdd3 vdd3 0 1.2
Iib3 vdd3 ib3 {ib}
Vis3 vdd3 is3 0
Iis3 is3 ibn3 {isp}
Vio3 vdd3 io3 0
Iio3 io3 iop3 {iop}
X3 inp out3 out3 ib3 ibn3 iop3 vdd3 vss ota_wr_plain

.control
set num_threads = 1

* sweep ib
foreach bias 2n 5n 10n 20n 50n 100n 300n
  alterparam ib = $bias
  reset
  op
  let isink = i(Vis1)
  let idd = -i(Vdd1)
  echo "point ota_wr_s1 $bias $&isink 0 $&idd"
  let isink = i(Vis2)
  let idd = -i(Vdd2)
  echo "point ota_wr_wide $bias $&isink 0 $&idd"
  let isink = i(Vis3)
  let iout = i(Vio3)
  let idd = -i(Vdd3)
  echo "point ota_wr_plain $bias $&isink $&iout $&idd"
end
.endc
.end
