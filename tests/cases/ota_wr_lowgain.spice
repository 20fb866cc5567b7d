* ota_wr_s1 stand-in with 54 dB of gain, and ota_wr_s2 as ota_wr_s1 of ota_wr_range.spice
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m ro=2.5e9 in_lo=0.15 in_hi=0.95
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.20 out_hi=0.90 in_lo=0.15 in_hi=0.95
.ends ota_wr_s2
