* Tanh stand-in drawing 50.5 nA from vdd besides its bias currents: 0.5 nA over the supply budget at I_B = I_S = 20 nA
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
X1 inp inn out ib ibn vdd vss ota_tanh vl=30m idd=50.5n
.ends ota_wr_s1
