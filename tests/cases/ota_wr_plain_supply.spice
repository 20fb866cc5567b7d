* Two-pole stand-in of ota_wr_plain drawing 7 nA from vdd besides its bias currents
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin idd=7n
.ends ota_wr_plain
