* Stand-in whose gain and gm hold over both sweeps, 80 dB at 0.4 V
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=50e9
.ends ota_wr_s1
