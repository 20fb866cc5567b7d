* Behavioural two-stage stand-in of ota_wr_plain for the bench tests
.subckt ota_wr_plain_standin inp inn out ib ibn io vdd vss vl=30m vos=0 idd=0 r1=3e10 r2=909.0k
+ out_lo=0.2 out_hi=0.8 soft=20m
* bias ports and supply
* The bench feeds I_B into ib, I_S into ibn and I_O into io, which Vb, Vbn and Vio take to vss.
* idd flows from vdd to vss besides.
Vb ib vss 0.5
Vbn ibn vss 0.5
Vio io vss 0.5
Is vdd vss {idd}

* first stage
* gm1 = I_B/(2 vl) into R1 and C_c = 303.0 fF, so its unity-gain frequency is gm1/(2 pi C_c). Its
* gm falls to a tenth where the input level, which a follower's output follows, reaches out_lo or
* out_hi: the open-loop gain is 20 dB lower there. The level is read through a lowpass of 1e9 s,
* so that it carries no AC and the operating point stays unique.
Rw inp level 1G
Cw level vss 1
B1 vss o1 I = i(Vb)/(2*vl)*(v(inp) - v(inn) - vos)
+ / (1 + 9*exp((out_lo - v(level))/soft) + 9*exp((v(level) - out_hi)/soft))
R1 o1 vss {r1}
C1 o1 vss 303.0f

* second stage
* a unity buffer behind R2, whose pole with the bench's load is the second pole
E2 o2 vss o1 vss 1
R2 o2 out {r2}
.ends ota_wr_plain_standin
