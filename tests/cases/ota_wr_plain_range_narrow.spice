* Two-pole stand-in of ota_wr_plain whose gain falls to 60 dB at 0.3 and 0.6 V
.include ota_wr_plain_standin.spice

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
X1 inp inn out ib ibn io vdd vss ota_wr_plain_standin out_lo=0.3 out_hi=0.6
.ends ota_wr_plain
