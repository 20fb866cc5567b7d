* bias: MOS-only current reference of about 10 nA with its start-up and output mirrors
*
* Reference (Oguey and Vittoz's kind, drawn upside down so that its pair and triode device are P):
* the P pair PA (diode, one ml unit) and PB (four ml units, K = 4) share the gate x and carry
* equal currents, so in weak inversion PB's source r sits UT ln K below vdd. The triode device
* RA, RB (two pl units) carries that current at V_SD = UT ln K, with its gate at gd, where the
* saturated pl diode RD carries the same current. RD and RA, RB share gate and source, so their
* thresholds cancel and the current is I = I_spec(pl) q(K, 2), I_spec = 2 n mu Cox (W/L) UT^2.
* The nl mirror (NB the diode side, NA, NC) makes the three branches equal. Each of its nl
* devices sits under a cn cascode on the same gate y (CB, CA, CC), so all three drains stay at
* the same few UT whatever the supply.
* Start-up: with the core off, z is held low by C and SU, a cp unit, drives current into y; once
* the core runs, SC (on x) charges z to vdd and SU is off, at V_SG = 0.
* Outputs: P ml units on x, each one unit of I_ref into a port (an OTA's tail ib, its sinks ibn,
* the plain cell's output stage io), and an nl unit on y that draws I_ref out of the
* photoreceptor's ib (iph).
* Every device is one unit of the library, listed row by row as the tilers place them, dummies
* included (tied off, one at each end of every row).

.subckt bias ib ibn io iph vdd vss
* P pair and outputs, P ml
XPD0 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XOB ib x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XOS ibn x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB4 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XOO io x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1

* triode device and its gate diode, P pl
XRD0 vdd vdd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRA r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRB r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD1 vdd vdd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1

* N mirror and the photoreceptor's sink, N nl
XND0 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNB yb y vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC gc y vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XOP iph y vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XND1 vss vss vss vss sg13_lv_nmos w=0.5u l=50u ng=1 m=1

* N cascodes, N cn
XKD0 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCB y y yb vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XKD1 vss vss vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1

* start-up, P cp
XSD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XSU y z vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XSC z x vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XSD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1

* start-up capacitor, top plate at z
XC z vss cap_cmim w=10u l=10u m=1
.ends bias
