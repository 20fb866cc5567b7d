* Stand-ins with chosen output and input ranges, 80 dB at 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.20 out_hi=0.90 in_lo=0.15 in_hi=0.95
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.30 out_hi=0.55 out_soft=10m in_lo=0.25 in_hi=0.60 in_soft=10m
.ends ota_wr_s2
