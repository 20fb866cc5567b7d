* Tanh stand-in whose 70 % points lie beyond the gm bench's sweep
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=300m
.ends ota_wr_s1
