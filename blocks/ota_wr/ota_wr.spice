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

* ota_wr_wide: ota_wr_s1 with the inputs on the pair's wells. Each input device sits in an n-well
* of its own, which is its input; both gates sit at the fold node fa, which the self-biased
* cascode holds near 6 UT. A device's current then goes as exp(-(1 - kappa) v_well/UT), so the
* tanh widens by 1/(1 - kappa), about 6 to 10 times, with no device in series under the inputs.
* Tying the gates to a fixed node rather than to the inputs costs no input headroom.

.subckt ota_wr_wide inp inn out ib ibn vdd vss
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

* input device A, P ml, in the n-well inp
XAD0 inp inp inp inp sg13_lv_pmos w=4u l=20u ng=1 m=1
XPA fa fa ib inp sg13_lv_pmos w=4u l=20u ng=1 m=1
XAD1 inp inp inp inp sg13_lv_pmos w=4u l=20u ng=1 m=1

* input device B, P ml, in the n-well inn
XBD0 inn inn inn inn sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB fb fa ib inn sg13_lv_pmos w=4u l=20u ng=1 m=1
XBD1 inn inn inn inn sg13_lv_pmos w=4u l=20u ng=1 m=1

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
.ends ota_wr_wide

* ota_wr_plain: a second stage after a folded stage, for outputs that must reach near either
* rail. The folded stage (inputs exchanged, because the second stage inverts) is ota_wr_s1's with
* its pair and P mirror on cp units (5 um2 against ml's 80), whose smaller capacitance keeps the
* mirror's and the fold nodes' poles away from the unity-gain frequency. It drives o1; a P
* common-source device M5 and an N sink K, mirrored from the diode KD that io feeds, make the
* uncascoded output. C_c, one cap_cmim of 14.16 um (303 fF), feeds the output back to the
* cascode's source fb (Ahuja's compensation), which keeps the right-half-plane zero away. The
* output sink carries I_O apart from I_S, so that the second stage's pole stays above the loop's
* crossover while the sinks, whose mismatch counts at the input, carry only I_S. The margins of
* the other choices are in doc/ota_wr.md.

.subckt ota_wr_plain inp inn out ib ibn io vdd vss
* P mirror, its cascodes and the output device, one row of P cp
XCD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM1 pc pc vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM2 pe pc vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM3 ya ya pc vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM4 o1 ya pe vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XM5 out o1 vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XCD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1

* input pair, P cp, n-well at the tail node ib; inputs exchanged
XQD0 ib ib ib ib sg13_lv_pmos w=1u l=5u ng=1 m=1
XPA fa inn ib ib sg13_lv_pmos w=1u l=5u ng=1 m=1
XPB fb inp ib ib sg13_lv_pmos w=1u l=5u ng=1 m=1
XQD1 ib ib ib ib sg13_lv_pmos w=1u l=5u ng=1 m=1

* N sinks and their diode, the output sink and its diode, N nl
XND0 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSA fa ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC ibn ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XSB fb ibn vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XKD io io vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XK out io vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1

* N cascodes, N cn
XKD0 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA ya ibn fa vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCB o1 ibn fb vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XKD1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1

* compensation, top plate at the output
XCC out fb cap_cmim w=14.16u l=14.16u m=1
.ends ota_wr_plain
