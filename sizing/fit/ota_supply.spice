ota_supply: supply current of ota_wr_s1 and ota_wr_s2 per I_B, for the supply budget
* Each cell with both inputs and its output held at 0.4 V (vref), so the output mirror is
* balanced. ib sinks I_B/2 (the tail mirror is 1:2). vdd of each cell has its own source, and
* I(vdd) counts the ib branch too. sizing/fit/ota_supply.tcl sets the corner below and writes
* one line a bias.
.include ../../../blocks/ota_wr/ota_wr.spice
.lib cornerMOSlv.lib mos_ff
.temp 85
.param ib=20n

Vss vss 0 0
Vin in 0 0.4

* ota_wr_s1
Vdd1 vdd1 0 1.2
Vout1 out1 0 0.4
Iib1 ib1 vss {ib/2}
X1 in in out1 ib1 vdd1 vss ota_wr_s1

* ota_wr_s2
Vdd2 vdd2 0 1.2
Vout2 out2 0 0.4
Iib2 ib2 vss {ib/2}
X2 in in out2 ib2 vdd2 vss ota_wr_s2

.control
set num_threads = 1

* sweep ib
foreach bias 5n 20n 100n 300n
  alterparam ib = $bias
  reset
  op
  let idd_s1 = -i(Vdd1)
  let idd_s2 = -i(Vdd2)
  echo "point $bias $&idd_s1 $&idd_s2"
end
.endc
.end
