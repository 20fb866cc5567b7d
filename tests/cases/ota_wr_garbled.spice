* Stand-ins with an unbalanced parenthesis in ota_wr_s1's output source
.subckt ota_wr_s1 inp inn out ib vdd vss
Vb vdd ib 0.5
Bi vss out I = 2*i(Vb)*tanh((v(inp) - v(inn))/60m
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
Vb vdd ib 0.5
Bi vss out I = 2*i(Vb)*tanh((v(inp) - v(inn))/130m)
.ends ota_wr_s2
