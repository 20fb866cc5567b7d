* Tanh stand-in with an input offset of +0.7 mV
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m vos=0.7m
.ends ota_wr_s1
