* Tanh stand-in of ota_wr_wide: 69.5 dB at 0.4 V, falling to 49.5 dB at 0.2 and 0.7 V
.include ota_tanh.spice

.subckt ota_wr_wide inp inn out ib ibn vdd vss
* the fold node, which the gm bench reads for its fit device's gate
Vfa fa vss 0.2
X1 inp inn out ib ibn vdd vss ota_tanh vl=50m ro=1.4927e10 out_lo=0.2 out_hi=0.7 in_lo=0.15 in_hi=0.95
.ends ota_wr_wide
