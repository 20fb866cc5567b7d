* buffer: two CMOS inverters in series, the output stage of the comparator stand-in of the
* step-limit study (a study cell, not a block of the receiver)
*
* An open-loop ota_wr_s1 drives in; out drives the receiver's 1 pF load at OUT. The N devices
* are switches, so the 20-times rule does not apply to them. Every device is one unit, listed
* row by row as the tilers place them, dummies included (tied off, one at each end of a row).

.subckt buffer_s1 in out vdd vss
* N devices, N cn
XND0 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XN1 mid in vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XN2 out mid vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1

* P devices, P cp
XPD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XP2 out mid vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XPD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
.ends buffer_s1
