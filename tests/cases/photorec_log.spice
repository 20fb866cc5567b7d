* Log stand-in for photorec_ntap: vph falls by exactly 25 mV a neper of photocurrent, whatever
* the temperature; ib hangs from vdd on 20 MOhm, and 1.2 GOhm leaks 1 nA from vdd to vss.
.subckt photorec_ntap ph ib vdd vss
B1 vdd ph I = 1n*exp(min((0.9 - v(ph))/25m, 40))
Rib vdd ib 20meg
Rleak vdd vss 1.2g
.ends photorec_ntap
