* Tanh stand-in with a gm hump just beyond each 70 % point
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m hump=0.15 hump_at=45m hump_width=2m
.ends ota_wr_s1
