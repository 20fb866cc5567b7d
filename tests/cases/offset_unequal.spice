* offset_unequal: ota_wr_s1 with a third unit on the pair side B
.subckt ota_wr_s1 inp inn out ib vdd vss
* tail mirror, P ml, 1:2
XTD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT1 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT0 ib ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT2 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XTD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1

* input pair, P wi, 2 a side, n-well at the tail
XPD0 t t t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA0 da inp t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB0 db inn t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB1 db inn t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB2 db inn t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA1 da inp t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPD1 t t t t sg13_lv_pmos w=16u l=5u ng=1 m=1

* N cascode mirrors: lower devices 2 units each, cascodes one unit each
XND0 vss vss vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB2a eb cb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA2a ea ca vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA1a ca ca vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB1a cb cb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB1b cb cb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA1b ca ca vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA2b ea ca vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB2b eb cb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND2 vss vss vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA3 da da ca vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNA4 out da ea vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB4 x db eb vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XNB3 db db cb vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND3 vss vss vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1

* P cascode mirror to the output: lower devices 2 units each, cascodes one unit each
XMD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2a pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1a pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1b pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2b pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM3 x x pc vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM4 out x pe vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XMD3 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends ota_wr_s1
