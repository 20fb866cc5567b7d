* Tanh stand-in of ota_wr_wide with an input offset of +0.7 mV
.include ota_tanh.spice

.subckt ota_wr_wide inp inn out ib ibn vdd vss
* the fold node, which the gm bench reads for its fit device's gate
Vfa fa vss 0.2
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m vos=0.7m
.ends ota_wr_wide
