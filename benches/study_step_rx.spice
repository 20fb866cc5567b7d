* The receiver's stand-in for the step-limit study, included by benches/study_step_*.spice.
* Built from the extracted drawn cells: the phase filter is one ota_wr_s1 follower-integrator
* on a 43.2 x 43.2 um cap_cmim at 100 nA (tau about 3 us), the lowpass two at 5 nA (about
* 35 us each), and the comparator an open-loop ota_wr_s1 at 100 nA whose output drives
* buffer_s1 into OUT. It compares d = lp - pf with a trip vtrip set by a source in series with
* its inverting input, so OUT rises on each light pulse, which takes PH down. The photoreceptor
* is the architecture's N-MOS log receptor (W/L = 20/1 um, a kit device line) with its gate at
* vg, which holds PH near 0.45 V at 30 nA, inside the OTAs' input range.
* Bias currents are ideal; the gain stage, splitter and servo are left out.

.param vg = 0.55
.param ib_pf = 100n
.param ib_lp = 5n
.param ib_cmp = 100n
.param vtrip = 8m

.subckt rx_stand_in ph out vdd vss
* photoreceptor
Vg vg vss {vg}
XM1 vdd vg ph vss sg13_lv_nmos w=20u l=1u ng=1 m=1

* phase filter
Iib1 vdd ib1 DC {ib_pf}
Iibn1 vdd ibn1 DC {max(ib_pf, 10n)}
X1 ph pf pf ib1 ibn1 vdd vss ota_wr_s1
Xc1 pf vss cap_cmim w=43.2u l=43.2u m=1

* lowpass, two integrators
Iib2 vdd ib2 DC {ib_lp}
Iibn2 vdd ibn2 DC {max(ib_lp, 10n)}
X2 ph mid mid ib2 ibn2 vdd vss ota_wr_s1
Xc2 mid vss cap_cmim w=43.2u l=43.2u m=1
Iib3 vdd ib3 DC {ib_lp}
Iibn3 vdd ibn3 DC {max(ib_lp, 10n)}
X3 mid lp lp ib3 ibn3 vdd vss ota_wr_s1
Xc3 lp vss cap_cmim w=43.2u l=43.2u m=1

* comparator
Vtrip ref pf DC {vtrip}
Iib4 vdd ib4 DC {ib_cmp}
Iibn4 vdd ibn4 DC {max(ib_cmp, 10n)}
X4 lp ref cmp ib4 ibn4 vdd vss ota_wr_s1
X5 cmp out vdd vss buffer_s1
.ends rx_stand_in
