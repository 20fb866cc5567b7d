* ota_wr_s1 stand-in with its offset outside the offset bench's sweep
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m vos=25m
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=65m vos=-1.3m
.ends ota_wr_s2
