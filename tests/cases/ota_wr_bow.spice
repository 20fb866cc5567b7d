* Stand-ins whose gm peaks at an input level away from 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m bow=4 bow_at=0.5
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m bow=4 bow_at=0.3
.ends ota_wr_s2
