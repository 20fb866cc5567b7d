* Stand-in with 54 dB of gain
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=2.5e9 in_lo=0.15 in_hi=0.95
.ends ota_wr_s1
