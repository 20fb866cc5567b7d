* Clean tanh stand-ins, V_L 30 mV and 65 mV
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=65m
.ends ota_wr_s2
