* Tanh stand-ins wider on one side, left in ota_wr_s1 and right in ota_wr_s2
.include ota_tanh.spice

.subckt ota_wr_s1 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m left={4/3} right={5/6}
.ends ota_wr_s1

.subckt ota_wr_s2 inp inn out ib vdd vss
X1 inp inn out ib vdd vss ota_tanh vl=30m left={5/6} right={4/3}
.ends ota_wr_s2
