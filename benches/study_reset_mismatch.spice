* study_reset_mismatch.spice -- noted while running issue 6, case 3: does `alterparam` with
* `reset` keep a mismatch sample, as the offset bench's trim search assumes?
*
* What it shows
*   One 1:1 N-MOS mirror (10/10 um, drains of both devices at the same voltage) with the
*   kit's mismatch models at tt, 27 C. Sample 5 is drawn (setseed 5, mc_source) and its
*   ratio printed; then the input current is changed by alterparam and the circuit
*   re-loaded by reset, with and without setseed 5 before the reset. If reset kept the
*   sample, the ratio would stay that of sample 5 every time.
*   Result lines start with "rs ".
*
* How to run (from a run folder outside the repository):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   ngspice -b $REPO/benches/study_reset_mismatch.spice | grep '^rs '

.lib cornerMOSlv.lib mos_tt_mismatch
.param iin = 20n

Vdd vdd 0 1.2
Iin vdd d1 {iin}
X1  d1 g 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
Vs  d1 g 0.4
E2  d2e 0 d1 0 1
Vm  d2e d2 0
X2  d2 g 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1

.control
set num_threads=1
setseed 5
mc_source
op
let r = i(Vm)/20n
echo "rs seed 5, mc_source, 20 nA:                 ratio = $&r"
alterparam iin = 40n
reset
op
let r = i(Vm)/40n
echo "rs alterparam 40 nA, reset:                   ratio = $&r"
alterparam iin = 20n
reset
op
let r = i(Vm)/20n
echo "rs alterparam 20 nA, reset:                   ratio = $&r"
setseed 5
alterparam iin = 40n
reset
op
let r = i(Vm)/40n
echo "rs setseed 5, alterparam 40 nA, reset:        ratio = $&r"
setseed 5
alterparam iin = 20n
reset
op
let r = i(Vm)/20n
echo "rs setseed 5, alterparam 20 nA, reset:        ratio = $&r"
.endc
.end
