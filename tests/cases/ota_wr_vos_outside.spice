* Tanh stand-in with its offset outside the offset bench's sweep
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m vos=25m
.ends ota_wr_s1
