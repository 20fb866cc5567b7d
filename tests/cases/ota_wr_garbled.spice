* Stand-in with an unbalanced parenthesis in its output source
.subckt ota_wr_s1 inp inn out ib ibn vdd vss
Vb ib vss 0.5
Vbn ibn vss 0.5
Bi vss out I = i(Vb)*tanh((v(inp) - v(inn))/60m
.ends ota_wr_s1
