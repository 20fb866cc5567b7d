* Clean tanh stand-in, V_L 65 mV
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=65m
.ends ota_wr_s1
