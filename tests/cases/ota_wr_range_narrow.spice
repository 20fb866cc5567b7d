* Stand-in with narrower chosen ranges and softer edges, 80 dB at 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.30 out_hi=0.55 out_soft=10m in_lo=0.25 in_hi=0.60 in_soft=10m
.ends ota_wr_s1
