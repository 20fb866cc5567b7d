* ota_wr: wide-range OTA with cascode mirrors, P-input (the reference thesis, section 4.4.3, fig. 4.12)
*
* ib draws half the tail current out of the block: the tail mirror is 1:2, so I_B = 2*I(ib).
* out sources I(inn side) - I(inp side), so out rises with inp.
* ota_wr_s1 has the input devices alone (D = 1). ota_wr_s2 puts one diode-connected unit in
* series with each input device's source; with the pair's n-well at the tail node each side's
* current goes as exp(kappa*v/((1 + n)*UT)), so the tanh and its linear range widen by D = 1 + n.
* Every device is one unit of the library (wi 16/5 um, ml 4/20 um), listed row by row as the
* tilers place them, dummies included (tied off, one at each end of every row).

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

.subckt ota_wr_s2 inp inn out ib vdd vss
* tail mirror, P ml, 1:2
XTD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT1 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT0 ib ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT2 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XTD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1

* input pair and its degeneration diodes, P wi, 2 units each, n-well at the tail
XPD0 t t t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPDB0 xb xb t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB0 db inn xb t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA0 da inp xa t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPDA0 xa xa t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPDA1 xa xa t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA1 da inp xa t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB1 db inn xb t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPDB1 xb xb t t sg13_lv_pmos w=16u l=5u ng=1 m=1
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
.ends ota_wr_s2
