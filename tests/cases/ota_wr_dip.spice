* Stand-in whose gain and gm dip below their limits near 0.4 V, recover and fall again
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.05 out_hi=1.10 dip=36 dip_lo=0.22 dip_hi=0.83 dip_width=20m
+ in_lo=0.05 in_hi=1.10 notch={4/9} notch_lo=0.20 notch_hi=0.70 notch_width=20m
.ends ota_wr_s1
