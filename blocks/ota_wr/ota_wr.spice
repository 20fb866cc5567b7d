* ota_wr: folded-cascode wide-range OTA, P-input, in which only P devices mirror signal
*
* ib is the tail node, the pair's common source and n-well: it takes the tail current I_B from a
* P mirror output of the bias block, so that bias currents reach the OTAs only through P devices.
* ibn takes the sinks' current I_S into the block the same way, set apart from I_B so that every
* N device carries 20 times its V_GS = 0 current at ff_85 while the tail, which sets gm, stays at
* a few nA.
* Each pair drain folds into an N sink (nl, 0.5/50 um) under an N cascode (cn, 8/4 um). Sinks and
* cascodes share one gate, the nl diode at ibn, and the cascode's W/L is 200 times the sink's, so
* the sinks' drains sit near UT ln(200 I_S/I_cascode), about 6 UT, whatever their V_GS.
* A stacked-diode P cascode mirror (ml lower devices, cp cascodes) turns side A's cascode current
* to the output, which sources I(inn side) - I(inp side), so out rises with inp.
* Every device is one unit of the library, listed row by row as the tilers place them, dummies
* included (tied off, one at each end of every row).

.subckt ota_wr_s1 inp inn out ib ibn vdd vss
* P mirror lower devices, P ml
XPD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1 pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2 pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1

* P mirror cascodes, P cp
XCD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM3 ya ya pc vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM4 out ya pe vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XCD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1

* input pair, P ml, n-well at the tail node ib
XQD0 ib ib ib ib sg13_lv_pmos w=4u l=20u ng=1 m=1
XPA fa inp ib ib sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB fb inn ib ib sg13_lv_pmos w=4u l=20u ng=1 m=1
XQD1 ib ib ib ib sg13_lv_pmos w=4u l=20u ng=1 m=1

* N sinks and their diode, N nl
XND0 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSA fa ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC ibn ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSB fb ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1

* N cascodes, N cn
XKD0 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA ya ibn fa vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCB out ibn fb vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XKD1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
.ends ota_wr_s1
