* As ota_wr_dip.spice with the dips closer to 0.4 V and narrower
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.10 out_hi=1.00 dip=36 dip_lo=0.30 dip_hi=0.60 dip_width=10m
+ in_lo=0.10 in_hi=1.00 notch={4/9} notch_lo=0.28 notch_hi=0.52 notch_width=10m
.ends ota_wr_s1
