* Stand-in with chosen output and input ranges, 80 dB at 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9 out_lo=0.20 out_hi=0.90 in_lo=0.15 in_hi=0.95
.ends ota_wr_s1
