* Tanh stand-in drawing 7 nA from vdd besides its bias currents
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m idd=7n
.ends ota_wr_s1
