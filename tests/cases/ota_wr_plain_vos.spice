* Two-pole stand-in of ota_wr_plain with an input offset of +0.7 mV
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin vos=0.7m
.ends ota_wr_plain
