* Stand-in whose gm peaks at an input level below 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m bow=4 bow_at=0.3
.ends ota_wr_s1
