* Tanh stand-ins with a gm hump just beyond each 70 % point
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m hump=0.15 hump_at=45m hump_width=2m
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=65m hump=0.15 hump_at=90m hump_width=2m
.ends ota_wr_s2
