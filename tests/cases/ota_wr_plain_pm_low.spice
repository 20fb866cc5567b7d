* Two-pole stand-in of ota_wr_plain: the second pole at half the first stage's unity-gain frequency
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin r2=1.818meg
.ends ota_wr_plain
