* study_ota_folded.spice -- a folded-cascode trial of ota_wr's function, against the N devices' low V_GS and V_E at 85 C
*
* fold_s1 and fold_s2 take the ports, the pair, the degeneration and the P output mirror of
* the unfolded OTA of ab11be2 and its degenerated twin. In place of the two N cascode mirrors, each pair drain folds into an
* N sink of four ml units in series (gate from a diode of the same kind at I_B, so each sink
* carries about I_B), and an N cascode (one ml unit, gate vc from a P ml diode at I_B) carries
* I_B - I(pair side) up to the P mirror. Only P devices mirror the signal. Not drawn: a trial.
* Figures, with inputs and output at 0.4 V: gain_s1, gain_s2 = 20 log10(gm/gout) in dB, and
* vos_s1, vos_s2 in mV, the input at which the output current is zero.
.lib cornerMOSlv.lib mos_tt
.temp 85
.param vdd = 1.2
.param ibias = 5n

.subckt fold_s1 inp inn out ib vdd vss
* tail and bias currents from ib, P ml: tail I_B, sink bias I_B, cascode bias I_B
XT0 ib ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT1 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT2 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT3 nb ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT4 nb ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT5 vc ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT6 vc ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
* input pair, P wi, n-well at the tail
XPA0 fa inp t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA1 fa inp t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB0 fb inn t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB1 fb inn t t sg13_lv_pmos w=16u l=5u ng=1 m=1
* cascode gate: a P ml diode from vc to ground
XPV vss vss vc vc sg13_lv_pmos w=4u l=20u ng=1 m=1
* N cascodes, one ml unit
XCA ya vc fa vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XCB out vc fb vss sg13_lv_nmos w=4u l=20u ng=1 m=1
* P cascode mirror to the output, stacked diodes
XM1a pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1b pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2a pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2b pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM3 ya ya pc vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM4 out ya pe vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
* sink bias diode and the two sinks, four ml units in series each
XND0 nb nb ND_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND1 ND_m1 nb ND_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND2 ND_m2 nb ND_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND3 ND_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA0 fa nb SA_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA1 SA_m1 nb SA_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA2 SA_m2 nb SA_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA3 SA_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB0 fb nb SB_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB1 SB_m1 nb SB_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB2 SB_m2 nb SB_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB3 SB_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
.ends
.subckt fold_s2 inp inn out ib vdd vss
* tail and bias currents from ib, P ml: tail I_B, sink bias I_B, cascode bias I_B
XT0 ib ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT1 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT2 t ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT3 nb ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT4 nb ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT5 vc ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XT6 vc ib vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
* input pair, P wi, n-well at the tail
XPA0 fa inp xa t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA1 fa inp xa t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB0 fb inn xb t sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB1 fb inn xb t sg13_lv_pmos w=16u l=5u ng=1 m=1
* degeneration diodes, P wi, n-well at the tail
XDA0 xa xa t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XDA1 xa xa t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XDB0 xb xb t t sg13_lv_pmos w=16u l=5u ng=1 m=1
XDB1 xb xb t t sg13_lv_pmos w=16u l=5u ng=1 m=1
* cascode gate: a P ml diode from vc to ground
XPV vss vss vc vc sg13_lv_pmos w=4u l=20u ng=1 m=1
* N cascodes, one ml unit
XCA ya vc fa vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XCB out vc fb vss sg13_lv_nmos w=4u l=20u ng=1 m=1
* P cascode mirror to the output, stacked diodes
XM1a pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM1b pc pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2a pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM2b pe pc vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM3 ya ya pc vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XM4 out ya pe vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
* sink bias diode and the two sinks, four ml units in series each
XND0 nb nb ND_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND1 ND_m1 nb ND_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND2 ND_m2 nb ND_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XND3 ND_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA0 fa nb SA_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA1 SA_m1 nb SA_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA2 SA_m2 nb SA_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSA3 SA_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB0 fb nb SB_m1 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB1 SB_m1 nb SB_m2 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB2 SB_m2 nb SB_m3 vss sg13_lv_nmos w=4u l=20u ng=1 m=1
XSB3 SB_m3 nb vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1
.ends

* benches: the gain pair (ga, go) and the offset sweep (os) of each cell
Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0
Vset set 0 0.4
E1p p1 cm vd 0 0.5
E1n n1 cm vd 0 -0.5
I1 b1 0 {ibias/2}
V1 o1 set 0
X1 p1 n1 o1 b1 vdd 0 fold_s1
E2p p2 cm vd 0 0.5
E2n n2 cm vd 0 -0.5
I2 b2 0 {ibias/2}
V2 o2 set 0
X2 p2 n2 o2 b2 vdd 0 fold_s2

.control
set num_threads = 1
* gm from +-0.5 mV, gout from +-10 mV of the output
alter vd dc = 0.5m
op
let i1p = i(v1)
let i2p = i(v2)
alter vd dc = -0.5m
op
let gm1 = (op1.i1p - i(v1))/1m
let gm2 = (op1.i2p - i(v2))/1m
alter vd dc = 0
alter vset dc = 0.41
op
let i1h = i(v1)
let i2h = i(v2)
alter vset dc = 0.39
op
let gain1 = 20*log10(abs(op2.gm1*0.02/(op3.i1h - i(v1))))
let gain2 = 20*log10(abs(op2.gm2*0.02/(op3.i2h - i(v2))))
alter vset dc = 0.4

* offset
dc vd -10m 10m 0.02m
meas dc vos1 when i(v1)=0
meas dc vos2 when i(v2)=0
let vos1_mv = vos1*1000
let vos2_mv = vos2*1000
echo "fold: gain_s1 $&op4.gain1 dB gain_s2 $&op4.gain2 dB vos_s1 $&vos1_mv mV vos_s2 $&vos2_mv mV"
.endc
.end
