* Two-pole stand-in of ota_wr_plain whose gain holds from rail to rail
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin out_lo=-1 out_hi=2
.ends ota_wr_plain
