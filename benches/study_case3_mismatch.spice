* study_case3_mismatch.spice -- issue 6, case 3: does mismatch of the comparator's N-MOS load
* mirrors remove its hysteresis?
*
* What it shows
*   The error of a 1:1 N-MOS current mirror in weak inversion, referred to the gate, over
*   30 fixed mismatch seeds (setseed 1..30) at tt, 0 and 85 C, with the kit's mismatch
*   models (cornerMOSlv.lib, section mos_tt_mismatch: each instance gets its own delvto of
*   sigma 3.9 mV um / sqrt(W L), plus small factuo, dW, dL terms).
*   Three 1:1 mirrors; in each, the input device carries Iin with its drain 0.4 V above its
*   gate (a level-shifted diode: a 0.4 V source from drain to gate carries no current), so
*   both devices are saturated whatever V_GS is; the output device, on the same gate, has
*   its drain held at the input device's drain voltage (E source of gain 1), so no Early
*   effect or V_DS difference enters:
*     A  W/L = 10/10 um (100 um2 each) at 10 nA
*     B  W/L = 10/10 um (100 um2 each) at 50 nA
*     C  one `wi` unit each (16/5 um, 80 um2) at 20 nA
*   For every seed (setseed 1..nseed; nseed = 30, the CI count): r = Iout/Iin. Referred to the gate: dVg = ln(r) * nUT, where
*   nUT = 1 mV / ln(I(Vg + 1 mV)/I(Vg)) of a mismatch-free copy (mm_ok=0) at the same gate
*   and drain. Printed: mean and sigma (n-1) of dVg over the 30 seeds, against the hand
*   figure 3.9/sqrt(100) = 0.39 mV and against sqrt(2)*0.39 = 0.55 mV (two devices, each
*   drawn with its own delvto).
*   Also printed: V_GS of a mismatch-free diode-connected copy at the same current, to show
*   whether a diode-connected load of this size would be saturated (V_DS = V_GS >= 4 UT).
*   Then the hysteresis argument: two independent ratios set the two trips, so the width's
*   sigma is sqrt(2) * sigma(one ratio) (referred from the load gates to the comparator
*   input with gm_load/gm_input = 1, same current and n in weak inversion -- an assumption,
*   no comparator exists), sigma(one ratio) pooled over A and B (both 100 um2). 3 sigma is
*   compared with 1.35 mV and 1.5 mV of designed width, and the device area that would make
*   3 sigma equal to 1.35 mV (sigma scales as 1/sqrt(area)) is printed.
*
* How to run (from a run folder outside the repository):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   ngspice -b $REPO/benches/study_case3_mismatch.spice > c3.log
*   grep '^c3 ' c3.log
* Fixed seeds 1..30; setseed before every re-load (a `reset` or `mc_source` re-draws the
* mismatch from the current state of the random generator).

.lib cornerMOSlv.lib mos_tt_mismatch

Vdd vdd 0 1.2

* A: 10/10 at 10 nA
IinA vdd dA1 10n
XA1 dA1 gA 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
VAs dA1 gA 0.4
EA  dAe 0 dA1 0 1
VmA dAe dA2 0
XA2 dA2 gA 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
VA0 dAe dA0 0
XA0 dA0 gA 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0
VA9 dAe dA9 0
VgA9 gA9 gA 1m
XA9 dA9 gA9 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0
IdA vdd nA 10n
XAd nA nA 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0

* B: 10/10 at 50 nA
IinB vdd dB1 50n
XB1 dB1 gB 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
VBs dB1 gB 0.4
EB  dBe 0 dB1 0 1
VmB dBe dB2 0
XB2 dB2 gB 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
VB0 dBe dB0 0
XB0 dB0 gB 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0
VB9 dBe dB9 0
VgB9 gB9 gB 1m
XB9 dB9 gB9 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0
IdB vdd nB 50n
XBd nB nB 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1 mm_ok=0

* C: one wi unit (16/5) each, at 20 nA
IinC vdd dC1 20n
XC1 dC1 gC 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
VCs dC1 gC 0.4
EC  dCe 0 dC1 0 1
VmC dCe dC2 0
XC2 dC2 gC 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
VC0 dCe dC0 0
XC0 dC0 gC 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1 mm_ok=0
VC9 dCe dC9 0
VgC9 gC9 gC 1m
XC9 dC9 gC9 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1 mm_ok=0
IdC vdd nC 20n
XCd nC nC 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1 mm_ok=0

.control
set num_threads=1
* Number of seeds (1..nseed); 30 as in CI.
set nseed = 30
* Statistics are kept in shell variables: each op opens a new plot.
foreach t 0 85
  option temp=$t
  set sA = 0
  set qA = 0
  set sB = 0
  set qB = 0
  set sC = 0
  set qC = 0
  let seed = 1
  while seed <= $nseed
    set s = "$&seed"
    setseed $s
    mc_source
    option temp=$t
    op
    let kA = 1/ln(i(VA9)/i(VA0))
    let kB = 1/ln(i(VB9)/i(VB0))
    let kC = 1/ln(i(VC9)/i(VC0))
    let dA = ln(i(VmA)/10n)*kA
    let dB = ln(i(VmB)/50n)*kB
    let dC = ln(i(VmC)/20n)*kC
    echo "c3 T=$t seed=$s dVg_mV A=$&dA B=$&dB C=$&dC"
    let x = $sA + dA
    set sA = "$&x"
    let x = $qA + dA*dA
    set qA = "$&x"
    let x = $sB + dB
    set sB = "$&x"
    let x = $qB + dB*dB
    set qB = "$&x"
    let x = $sC + dC
    set sC = "$&x"
    let x = $qC + dC*dC
    set qC = "$&x"
    set nua = "$&kA"
    set nub = "$&kB"
    set nuc = "$&kC"
    let x = v(nA)
    set vga = "$&x"
    let x = v(nB)
    set vgb = "$&x"
    let x = v(nC)
    set vgc = "$&x"
    let seed = $s + 1
  end
  let mA = $sA/$nseed
  let sdA = sqrt(($qA - $nseed*mA*mA)/($nseed - 1))
  let mB = $sB/$nseed
  let sdB = sqrt(($qB - $nseed*mB*mB)/($nseed - 1))
  let mC = $sC/$nseed
  let sdC = sqrt(($qC - $nseed*mC*mC)/($nseed - 1))
  echo "c3 T=$t nUT_mV (saturated, at the mirror's gate) A=$nua B=$nub C=$nuc"
  echo "c3 T=$t V_GS of a diode-connected copy (V) A=$vga B=$vgb C=$vgc"
  echo "c3 T=$t A 10/10 10nA : mean=$&mA mV sigma=$&sdA mV (hand: 0.39 one device, 0.55 two devices)"
  echo "c3 T=$t B 10/10 50nA : mean=$&mB mV sigma=$&sdB mV (hand: 0.39 one device, 0.55 two devices)"
  echo "c3 T=$t C wi 16/5 20nA: mean=$&mC mV sigma=$&sdC mV (hand: 0.436 one device, 0.617 two devices)"
  let sp = sqrt((sdA*sdA + sdB*sdB)/2)
  echo "c3 T=$t pooled 100 um2 (A and B, 2*nseed independent mirrors): sigma=$&sp mV"
  let sw = sqrt(2)*sp
  let sw3 = 3*sw
  let m135 = 1.35 - sw3
  let m150 = 1.5 - sw3
  echo "c3 T=$t hysteresis width from two 100 um2 ratios: sigma=$&sw mV 3sigma=$&sw3 mV; 1.35-3sigma=$&m135 mV; 1.5-3sigma=$&m150 mV"
  let amin = (3*sw*10/1.35)^2
  echo "c3 T=$t area of each of the four load devices for 3 sigma = 1.35 mV (width mean - 3 sigma = 0): $&amin um2"
end
.endc
.end
