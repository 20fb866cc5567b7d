* Stand-in whose ranges end just inside both ends of the sweeps
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.06 out_hi=1.14 out_soft=10m in_lo=0.06 in_hi=1.14 in_soft=10m
.ends ota_wr_s1
