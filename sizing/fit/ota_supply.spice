ota_supply: supply current of ota_wr_s1 at each I_B, for the supply budget
* The cell with both inputs and its output held at 0.4 V (vref), so the output mirror is
* balanced. ib takes the tail current I_B and ibn the sinks' current I_S = max(I_B, 10 nA), both
* from the cell's own supply, as the bias block's P mirror outputs feed them, so I(vdd) counts
* both bias branches: I_B + I_S + 2 (I_S - I_B/2) = 3 I_S by hand. Vis measures I_S. sizing/fit/ota_supply.tcl
* sets the corner below and writes one line a bias.
.include ../../../blocks/ota_wr/ota_wr.spice
.lib cornerMOSlv.lib mos_ff
.temp 85
.param ib = 20n
.param is = {max(ib, 10n)}

Vss vss 0 0
Vin in 0 0.4

* ota_wr_s1
Vdd1 vdd1 0 1.2
Vout1 out1 0 0.4
Iib1 vdd1 ib1 {ib}
Vis vdd1 is1 0
Iis1 is1 ibn1 {is}
X1 in in out1 ib1 ibn1 vdd1 vss ota_wr_s1

.control
set num_threads = 1

* sweep ib
foreach bias 2n 5n 10n 20n 100n 300n
  alterparam ib = $bias
  reset
  op
  let isink = i(Vis)
  let idd = -i(Vdd1)
  echo "point $bias $&isink $&idd"
end
.endc
.end
