* Two-pole stand-in of ota_wr_plain: 80 dB, the second pole at the first stage's unity-gain frequency
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin
.ends ota_wr_plain
