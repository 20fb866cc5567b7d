* The log stand-in of photorec_log.spice with 10 % more photocurrent during the fourth pulse
* (from 185.7 us), so its drop is U ln 2.1 against U ln 2 for the others.
.subckt photorec_ntap ph ib vdd vss
B1 vdd ph I = 1n*exp(min((0.9 - v(ph))/25m, 40))
Iextra ph vss PWL(0 0 185.714u 0 185.914u 3n 192.8u 3n 193.0u 0)
Rib vdd ib 20meg
Rleak vdd vss 1.2g
.ends photorec_ntap
