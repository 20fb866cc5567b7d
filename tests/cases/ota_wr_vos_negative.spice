* Tanh stand-in with an input offset of -1.3 mV
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=65m vos=-1.3m
.ends ota_wr_s1
