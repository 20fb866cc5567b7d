* Tanh stand-in wider on the left
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m left={4/3} right={5/6}
.ends ota_wr_s1
