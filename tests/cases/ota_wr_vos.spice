* Tanh stand-ins with input offsets of +0.7 mV and -1.3 mV
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m vos=0.7m
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=65m vos=-1.3m
.ends ota_wr_s2
