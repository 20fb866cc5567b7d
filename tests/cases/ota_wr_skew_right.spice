* Tanh stand-in wider on the right
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m left={5/6} right={4/3}
.ends ota_wr_s1
