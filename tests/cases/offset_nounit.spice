* offset_nounit: the folded ota_wr_s1 with sink B drawn 0.6/50 um, which is no unit
.subckt ota_wr_s1 inp inn out ib ibn vdd vss
* tail mirror and P mirror lower devices, P ml
XPD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT0 ib ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT1 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1 pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2 pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1

* P mirror cascodes, P cp
XCD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM3 ya ya pc vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM4 out ya pe vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XCD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1

* input pair, P ml, n-well at the tail
XQD0 t t t t sg13_lv_pmos w=4u l=20u ng=1 m=1
XPA fa inp t t sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB fb inn t t sg13_lv_pmos w=4u l=20u ng=1 m=1
XQD1 t t t t sg13_lv_pmos w=4u l=20u ng=1 m=1

* N sinks and their diode, N nl
XND0 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSA fa ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC ibn ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSB fb ibn vss vss sg13_lv_nmos w=0.6u l=50u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1

* N cascodes, N cn
XKD0 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA ya ibn fa vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCB out ibn fb vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XKD1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
.ends ota_wr_s1
