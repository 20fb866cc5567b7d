* Tanh stand-in of ota_wr_wide, V_L 30 mV
.include ota_tanh.spice

.subckt ota_wr_wide inp inn out ib ibn vdd vss
* the fold node, which the gm bench reads for its fit device's gate
Vfa fa vss 0.2
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m
.ends ota_wr_wide
