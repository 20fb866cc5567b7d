=============================================
Design review: issue 6 (second review, plan)
=============================================

Three cases were filed against the plan (*mudlark-tiles: architecture*) and the specification
(*The specification of the adaptive pulsed-light receiver*, locked) after they had only been read.
Each was checked by the shortest simulation that shows it, with ngspice-45 and the IHP SG13G2
models (``cornerMOSlv.lib``; mismatch from its ``mos_tt_mismatch`` section, with fixed seeds).
Every run used one thread (``set num_threads=1``, ``OMP_NUM_THREADS=1``) from a run folder
outside the repository that held a copy of the kit's ngspice start-up file::

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .

No receiver block exists yet. Only the unit MOS cells and the tilers are built. Where a case
needs a block that is not built, its rule and a pending row are given here; the rows stand in
``signoff/pending`` under ``plan:`` keys (the project's own), and each block's rule stays here
until the block's own description is written with it.

All three cases held. None was wrong. In cases 1 and 3 the simulated numbers differ from the
issue's hand numbers as stated below.

Case 1: moving room light drives the splitter out of the filters' input range
==============================================================================

**Case.** The background may move anywhere in 30 nA–3 µA below 1 kHz. The splitter passes
everything above its ≤ 1 Hz high-pass, so the whole move of vph reaches vn and vp, multiplied by
G. The swing rule of the architecture (§3.1, §7) counts only the pulse.

**Simulation.** The N-MOS source-connected log receptor of architecture §3.1 was simulated at
W/L = 20/1 µm. This is the size that §3.1 measured. Neither library unit is a log element:
``wi`` is 16/5 and ``ml`` is 4/20. Drain at VDD, gate at 1.2 V or 1.0 V, bulk at VSS, PH with
0.5 pF. The runs covered ss, tt and ff at 0 and 85 °C: DC at 30 nA, 60 nA, 3 µA and 15 µA, and a
31 ms transient with a 10 ms ramp 30 nA → 3 µA, a hold, then a 10 ms ramp back down. Deck
``benches/study_case1_background.spice``, commit ``6865e06``::

    for p in ss tt ff; do
      git -C $REPO show 6865e06:benches/study_case1_background.spice \
        | sed "s/mos_ss/mos_$p/" > c1_$p.spice
      ngspice -b c1_$p.spice > c1_$p.log
    done; grep '^c1 ' c1_*.log

Move of vph, gate at 1.0 V. With the gate at VDD the move is within 1 mV of these figures at
0 °C. At 85 °C it is 2–4 mV smaller at ss and tt, and 142 mV at ff_85, where V_DS is only 47 mV at
30 nA:

=======  =========  ========  ===========  ======================  ========  ===========
corner   vph 30 nA  vph 3 µA  move (DC)    move, 10 ms ramp        mV/e      P4 (4×, 3 µA)
                                           (rise / fall)
=======  =========  ========  ===========  ======================  ========  ===========
ss_0     0.816 V    0.699 V   117.1 mV     117.1 / 116.9 mV        25.4      54.7 mV
ss_85    0.910 V    0.760 V   149.5 mV     149.5 / 149.1 mV        32.5      70.3 mV
tt_0     0.856 V    0.738 V   118.1 mV     118.1 / 117.9 mV        25.7      54.6 mV
tt_85    0.949 V    0.799 V   150.4 mV     150.4 / 150.0 mV        32.6      70.1 mV
ff_0     0.893 V    0.774 V   118.3 mV     118.3 / 118.0 mV        25.7      54.3 mV
ff_85    0.985 V    0.835 V   150.4 mV     150.4 / 150.1 mV        32.7      69.6 mV
=======  =========  ========  ===========  ======================  ========  ===========

The receptor follows a 10 ms ramp without lag, in both directions. No splitter exists, so the
same deck then computes its outputs. A first-order high-pass at 1 Hz, the fastest the plan
allows, passes k = 0.969 of a 10 ms ramp. The deck uses vref = 0.4 V and the architecture's
P-input ceiling of 0.6 V at ss_0. Results at ss_0, gate 1.0 V:

===  ==========  ============  ============  ==========  ==========  ==========================
G    rise: vn    rise: vn +    rise: vp −    fall: vp    fall: vn    rise: time vn + amp-4
     (no pulse)  amp-4 pulse   amp-4 pulse                           pulse stays above 0.6 V
===  ==========  ============  ============  ==========  ==========  ==========================
1    0.513 V     0.568 V       0.232 V       0.513 V     0.287 V     0
2    0.627 V     0.736 V       0.064 V       0.627 V     0.173 V     146 ms (≈ 5 100 pulses)
4    0.854 V     1.073 V       −0.273 V      0.853 V     −0.053 V    always (G·P4 > 0.2 V)
===  ==========  ============  ============  ==========  ==========  ==========================

At 85 °C (ss_85) with G = 1: vn with the pulse reaches 0.615 V and vp falls to 0.185 V. With G = 2
the figures are 0.830 V and −0.030 V. The plan fixes no ceiling at 85 °C. The same deck prints a
rough single-device estimate of the P-input range: one ``wi`` P-MOS at 50 nA with a 4 UT tail,
above an ``ml`` N-MOS load. It puts the ceiling near 0.75 V at ss_0 and 0.80 V at ss_85, and the
floor between −0.04 V and +0.04 V. No OTA was simulated.

The issue's hand numbers are slightly high: 117 mV rather than 125 mV at ss_0, and vn at 0.627 V
rather than 0.65 V. They give the same result. With G = 2, vn is above the 0.6 V ceiling before
any pulse, stays out of range with an amp-4 pulse for about 150 ms, and a fall in light puts vp
over the same ceiling.

**Verdict: not built yet** (gainamp, splitter, budget.tcl). The case holds.

**Rule (splitter and budget.tcl).** For each corner, budget.tcl takes the simulated background
move ΔV_bg = vph(30 nA) − vph(3 µA). It multiplies this by the fraction k that the splitter's DC
element passes in the bg_move row's ramp and adds the result in both directions, to both nodes,
against the input range of the OTA instance that reads each node:

* rise: vref + G·(k·ΔV_bg + P_max) ≤ V_ceil for vn, and vref − G·(k·ΔV_bg + P_max) ≥ V_floor
  for vp;
* fall: vref + G·k·ΔV_bg ≤ V_ceil for vp, and vref − G·k·ΔV_bg ≥ V_floor for vn.

With a linear ≤ 1 Hz element, vref = 0.4 V and a 0.6 V ceiling, this admits only G = 1
(G ≤ 0.2/(0.113 + 0.055) = 1.19 at ss_0), and G = 1 only if the 85 °C ceiling is at least 0.62 V.
A larger G needs the splitter to change, in one of these ways:

* a DC element that is slow (≤ 1 Hz) for small signals and fast for an excursion beyond
  G·(P_max + the sawtooth's move), such as an expansive element of two weak-inversion devices
  back to back across the feedback capacitor;
* vref set by the budget between the floor and the ceiling;
* a reference that follows the background.

Whichever is chosen must leave row 2 (phase, 10 Hz–1 kHz) as it is. The row below decides.

**Pending row.**
``plan:row:bg_move  not built yet (splitter, budget.tcl): background ramps 30 nA->3 uA (pulses amp 4) and 3 uA->30 nA (pulses amp 1) in 10 ms, 35 kHz pulses at amp x the background under them; bench bg_move.spice, figure bg_move.pulses_missed = 0 by the locked good-cycle rule over the ramp and 10 ms after it; six corners; issue 6 case 1``

This costs 12 runs of 700 periods, about 8 400 periods. budget.tcl must carry them in the CI
count of architecture §9, which grows from about 11 500 to about 19 900 periods. If the total
does not fit, the offset search is shortened, never this row.

Case 2: the idle bench does not set the comparator's state
===========================================================

**Case.** The idle row of architecture §2 starts OUT high with ``.nodeset``. This is only a first
guess for the solver. It leaves the latch's cross-coupled load nodes free, so a part whose trips
straddle zero can settle low at the operating point and pass, even though it can power up high.

**Simulation.** None. There is no comparator, so nothing can be simulated.

**Verdict: not built yet** (comparator and its idle bench). The ``.nodeset`` start in the row
definition (architecture §2, project rows, *idle*) must be replaced by the rule below.

**Rule (idle bench).**

1. From t = 0 to t_rel (t_rel ≤ t_start/2), bench switches drive the comparator's two
   cross-coupled load nodes to the levels of the OUT-high state. These are ngspice switch
   elements driven by a bench PWL, R_on ≤ 1 kΩ and R_off ≥ 1 TΩ, and they are part of the bench,
   never the block. The comparator's layout labels both nodes, so that the extracted netlist
   keeps their names.
2. OUT must be above out_hi·vdd before t_rel. Otherwise the forcing did not take, and the run
   fails.
3. The switches open at t_rel. With background alone, OUT must then be below out_lo·vdd before
   t_start.
4. Background ibg of 30 nA and 3 µA; 30 seeds at tt_0 and tt_85.
5. Test of the bench: a planted fault (a patch that states in its first lines that it is a
   deliberate test bug) gives the comparator a falling trip of −0.5 mV and a rising trip of
   +1 mV. The fault must fail the row, and the unpatched part must pass.

**Pending rows.**
``plan:row:idle_forced  not built yet (comparator): load nodes forced to the OUT-high state by bench switches, OUT > out_hi*vdd before release, OUT < out_lo*vdd before t_start, background alone, ibg 30 nA and 3 uA, 30 seeds at tt_0 and tt_85; replaces the .nodeset start; issue 6 case 2``
``plan:fault:idle_straddle  not built yet (comparator): planted copy with trips at -0.5 mV and +1 mV must fail plan:row:idle_forced; issue 6 case 2``

Case 3: mismatch can remove the hysteresis, and no row measures its width
==========================================================================

**Case.** Architecture §3.2 designs 1.5 mV of hysteresis at vph, about 1.35 mV at the comparator
input with G = 1. The hysteresis exists only while r10·r11 > 1. The issue put the error of each
ratio at 3.9/√100 = 0.39 mV and the width's σ at 0.55 mV, so that 3σ = 1.65 mV.

**Simulation.** 1:1 N-MOS mirrors in weak inversion: 10/10 µm (100 µm²) at 10 nA and at 50 nA,
and one ``wi`` unit per side (80 µm²) at 20 nA. Both devices are saturated at equal V_DS. The
ratio error is referred to the gate through nUT, taken from a copy without mismatch. The run
used seeds 1–30 at tt_0 and tt_85 (the CI count), then seeds 1–300. Deck
``benches/study_case3_mismatch.spice``, commit ``6865e06``::

    git -C $REPO show 6865e06:benches/study_case3_mismatch.spice > c3.spice
    ngspice -b c3.spice > c3.log
    sed 's/^set nseed = 30/set nseed = 300/' c3.spice > c3_300.spice
    ngspice -b c3_300.spice > c3_300.log; grep '^c3 ' c3*.log

===================================  ==============  ==============  ====================
σ at the gate                        30 seeds        300 seeds       hand: issue / kit
                                     (tt_0 / tt_85)  (tt_0 / tt_85)  per-instance
===================================  ==============  ==============  ====================
one 1:1 ratio, 100 µm², 10 nA        0.52 / 0.52 mV  0.56 / 0.56 mV  0.39 / 0.55 mV
one 1:1 ratio, 100 µm², 50 nA        0.69 / 0.68 mV  0.58 / 0.58 mV  0.39 / 0.55 mV
one 1:1 ratio, 80 µm² ``wi``, 20 nA  0.70 / 0.71 mV  0.64 / 0.64 mV  0.44 / 0.62 mV
width, two 100 µm² ratios, pooled    0.86 mV         0.80 mV         0.55 / 0.78 mV
3σ of the width                      2.57 mV         2.41 mV         1.65 / 2.34 mV
1.35 mV − 3σ                         −1.22 mV        −1.06 mV        −0.30 / −0.99 mV
===================================  ==============  ==============  ====================

The kit draws delvto separately for each instance, with σ = 3.9 mV·µm/√(W·L). A ratio of two
devices therefore has √2 times that σ: 0.55 mV at 100 µm², not 0.39 mV. The simulation agrees
with 0.55 mV, and the result does not depend on temperature. The issue's case holds and is
worse than stated: at 3σ the hysteresis is gone, and at the 3σ tail it is inverted. Even four
load devices of about 320 µm² each bring mean − 3σ only to zero.

The same run prints V_GS of a diode-connected copy of each device at its current: 72–129 mV at
0 °C and 12–55 mV at 85 °C, against 4 UT = 94 and 123 mV. A diode-connected weak-inversion N-MOS
load of these sizes is therefore not saturated. The trip law nUT·ln r (the thesis, §5.2.1,
eq. 5.9) assumes saturation.

**Verdict: not built yet** (comparator, budget.tcl). The case holds, and the simulation gives
a larger spread than the issue's hand numbers.

**Rule (budget.tcl).**

* Mismatch follows the kit's per-instance convention. The σ of one ratio is
  A_VT·√(1/A_a + 1/A_b), with A_VT = 3.9 mV·µm for N-MOS and 2.2 mV·µm for P-MOS. The same
  convention applies to every pair in the offset budget of architecture §7.
* σ_w = √(σ_r10² + σ_r11²)·gm_load/gm_in.
* The designed width at the comparator input, W = nUT·ln(r10·r11), must satisfy
  W − 3σ_w ≥ 8·v_n at tt_0 and tt_85, with V+ and V− inside the window of architecture §3.2.
  budget.tcl chooses r10, r11 and the load areas to meet this. At 100 µm² it needs
  W ≥ 2.4 mV + 8·v_n, well above the 1.35 mV now planned.
* Each load must have V_DS ≥ 4 UT at ff_85. Where the loads cannot, the trips come from a
  simulated fit, not from the law.
* The factor 8 keeps a return crossing below a 5.7σ excursion of the noise difference, about
  10⁻⁸ for each independent sample.

**Pending row.**
``plan:row:hysteresis_width  not built yet (comparator, budget.tcl): rising minus falling trip of the extracted comparator (slow differential triangle, 30 seeds at tt_0 and tt_85), mean - 3 sigma >= 8 x rms noise at the decision point (rx_top .noise of pf_out - lp_out, 10 Hz-1 MHz, ibg 30 nA and 3 uA, plus the comparator's input noise); the unity-ratio fault must also fail it; issue 6 case 3``

The width is measured on the comparator cell because d stays near zero for slow light changes:
the two paths match in phase below 1 kHz. Offsets ahead of the comparator's ratio stages move
both trips together and cancel in the width. Row 3 still measures the rising trip from PH.

Noted on the way: ``reset`` draws a new mismatch sample
=======================================================

Architecture §2 (offset) expects ``alterparam`` and ``reset`` to keep a sample's mismatch. In
ngspice-45 with these models they do not: ``reset`` re-reads the netlist and draws again. With
``setseed N`` before every ``reset``, sample N is reproduced. Deck
``benches/study_reset_mismatch.spice``, commit ``2af1b99``, run as
``ngspice -b study_reset_mismatch.spice | grep '^rs '``:

* sample 5 has ratio 0.997276;
* after ``alterparam`` and ``reset`` without ``setseed``, the ratio becomes 1.0304 at 40 nA and
  1.00476 at 20 nA;
* with ``setseed 5`` before the ``reset``, the ratio is 0.997335 at 40 nA and 0.997276 at 20 nA.

The offset bench's trim search must therefore call ``setseed`` before each step when it runs
in plain ngspice. Under ``signoff sim`` the sample is kept: deck
``benches/study_reset_signoff.spice`` (its header gives the scratch configuration), run as
``signoff sim CONFIG rs --corner tt_0 --samples 3`` on the main line after the merge of this
study, gave ratio_a = 1.1635..1.1878 (σ 0.0126) before two resets and ratio_c =
1.1635..1.1878 (σ 0.0126) after them, so signoff restores each sample's seed itself, as its
manual says. The offset bench (step 10) is run under signoff; a plain-ngspice copy of it must
use ``setseed``.

What was run and what was not
=============================

Run:

* the log receptor at six corners, with two gate biases (DC and transient);
* the mirror mismatch, 30 and 300 seeds at tt_0 and tt_85;
* the reset check at tt, 27 °C.

Not run:

* No splitter, OTA, comparator or noise simulation, because none of these blocks exists. The
  vn and vp excursions are computed from the simulated vph move with a first-order 1 Hz
  high-pass. The 0.6 V ceiling is the plan's figure, and the ceiling and floor per corner are
  only single-device estimates.
* Nothing was simulated for case 2.
* ``make test`` and ``signoff`` were not run: this branch changes no library, test or sign-off
  file.
