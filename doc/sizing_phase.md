# Phase sizing

The receiver compares the phase filter's output pf_out with the lowpass output lp_out, and row 2
of the specification bounds their phase difference from 10 Hz to 1 kHz. `sizing/phase.tcl`
computes the phases that the comparison rests on: the allpass, the second-order lowpass with
coincident poles, the phase filter of the reference thesis and our own phase filter with the
splitter's asymmetry and pf_out's parasitic capacitance. Its commands run through the sizing front
end, `tclsh sizing/size.tcl COMMAND ARGS...`, and README lists their arguments.

In every formula below x is the frequency over the knee, x = ωRC = f/f0. Phases are in degrees,
and a deviation is the filter's phase minus the allpass phase at the same x, so a positive
deviation means that the filter lags less than the allpass. Every figure below was computed at
commit 91d8a31 with the command shown beside it.

## Allpass and lowpass

The allpass of the reference thesis, section 4.3.1 (The allpass filter), is
T(s) = (1/RC − s)/(s + 1/RC), and its phase is

    φ_AP(x) = −2 atan x

The second-order lowpass with both poles at the same RC, T(s) = ω0²/(s + ω0)² (section 4.3.6,
The lowpass filter), has the same phase. The identity behind this is

    arg((1 − jx)/(1 + jx)) = −2 atan x = 2 arg(1/(1 + jx))

because (1 − jx)/(1 + jx) = (1 − jx)²/(1 + x²) and 1/(1 + jx)² = (1 − jx)²/(1 + x²)² point in the
same direction. `phase::identity X` evaluates all three sides. `allpass-lowpass-identity-at F0`
compares the allpass phase, taken from the complex quotient, with the lowpass phase, taken pole by
pole, at 100 points a decade from 1 Hz to 1 MHz. At F0 = 5 kHz the largest difference is
−2.8·10⁻¹⁴° (at 8.13 kHz), which is rounding. `allpass-lowpass-identity` alone puts the knee at
1 kHz, the band's geometric centre, so that x spans 0.001 to 1000.

A lowpass of order n (1 or 2) has a gain of −10·n·log10(1 + x²) dB and a phase of −n·atan x. For
example, `lowpass 2 5k 1k` gives −0.341 dB and −22.62°, and `lowpass 1 5k 1k` gives −0.170 dB and
−11.31°. Any other order fails.

## The reference thesis's phase filter

The phase filter of the reference thesis, section 4.3.2 (An alternative to the allpass filter),
has R1 from the in-phase input v to the output and R2 in series with C from the inverted input −v.
The two paths sum to

    T = (R2 + 1/sC − R1)/(R1 + R2 + 1/sC) = (sα + ω0)/(s + ω0)
    ω0 = 1/((R1 + R2)C),   α = (R2 − R1)/(R1 + R2) = (r − 1)/(r + 1),   r = R2/R1

Above the knee the gain tends to |α|, and α stays negative while R2 < R1. In the OTA filter of
section 4.3.3 (The phase filter in silicon) each resistor is a transconductor, R = 1/Gm, with
R1 = 1/Gm1 on the lowpass side and R2 = 1/Gm2 on the highpass side, so r = Gm1/Gm2.

With x = ωR1C the filter's phase is −atan((1 − r)x) − atan((1 + r)x), and its deviation from the
allpass with the knee at 1/(R1C) is

    Δ(x) = 2 atan x − atan((1 − r)x) − atan((1 + r)x) ≈ 2r²x³/(1 + x²)² rad

For small r the deviation is largest at x = √3, at 0.65·r² rad. `phase-filter R2_OVER_R1` prints
α, the gain above the knee as `gain_db` = 20·log10|α|, and the largest deviation with its x
(`at_f_over_f0`), searched at 100 points a decade from x = 0.001 to 1000. For example,
`phase-filter 0.0575` gives α = −0.8913, −1.000 dB and 0.123° at x = 1.74.

An R2/R1 of 0 is the allpass itself: α = −1, 0 dB and no deviation. A negative ratio would need a
negative resistor and fails, and so does a ratio of 1 or more, where α is no longer negative.

### The thesis's figures reproduced

The figures come from `tclsh sizing/size.tcl phase-filter R` and from `phase::ratio_for_alpha`,
which inverts α = (r − g)/(1 + r) for r.

| statement in the reference thesis | section | computed |
|---|---|---|
| 1 dB above the knee needs R2 under 5.75 % of R1 | 4.3.2 | r = 5.750 % for 1 dB; `phase-filter 0.0575` gives −0.99998 dB |
| above 16 % the deviation nears 1° at the knee and the loss nears 3 dB | 4.3.2 | `phase-filter 0.16`: 0.96° and −2.80 dB |
| α = −0.83 fitted to the measurement: Gm1 = 9.3 % of Gm2 with equal amplitudes | 4.3.4 | 9.29 % |
| with vn 1 dB below vp the same fit gives 3.6 % | 4.3.4 | 3.56 % (see below) |
| 3.6 % with equal amplitudes would lose 0.6 dB | 4.3.4 | −0.63 dB |
| ideally 0.1 to 0.2° of deviation, over 3° with the 1 dB asymmetry | 4.3.4 | 0.048° at 3.6 % and 0.32° at 9.3 % with equal amplitudes; 3.47° at 3.6 % with vn 1 dB low |

The thesis reaches 3.6 % by taking the splitter's 1 dB off the fitted loss of 1.62 dB and treating
the remaining 0.62 dB as the filter's own α at equal amplitudes, which gives 3.56 %. The node
equations below give α = (r − g)/(1 + r) instead, because vp's path is not attenuated, and solving
that for α = −0.83 and g = 0.891 gives 3.35 %. The tests hold both figures.

## The receiver's phase filter

Gm1 is driven from vp and Gm2 from vn, and C_pf sits between their outputs (architecture,
section 3.3). We write the splitter's asymmetry as `ASYMMETRY` = vp's gain over vn's, so that
vn = −g·vp with g = 1/ASYMMETRY, and pf_out's capacitance outside C_pf as p·C_pf to ground. The
node equations at pf_out and at Gm2's output give, with x = ωC_pf/Gm1 and r = Gm1/Gm2,

    T = pf_out/vp = (1 + jx(r − g))/(1 − p·r·x² + jx(1 + r + p))

which is the thesis's filter at g = 1 and p = 0. The reference is vp, because the lowpass takes
the same node. The parasitic adds a second pole near x = (1 + r + p)/(p·r), and between the two
poles the gain stays near α = (r − g)/(1 + r + p), which the command prints as `alpha`.

`phase-filter-gm GM1_OVER_GM2 ASYMMETRY CP_OVER_CPF F_TOP_OVER_F0` prints α, `gain_db` and the
largest deviation from the allpass with its knee at f0 = Gm1/(2π C_pf), searched from x = 0.001 up
to `F_TOP_OVER_F0`. The top is an argument because the parasitic's second pole drives the phase
on toward −270° far above the band that row 2 looks at. For example, at Gm2/Gm1 = 20 and
C_p = 0.1·C_pf:

| command | alpha | gain_db | deviation_deg | at_f_over_f0 |
|---|---|---|---|---|
| `phase-filter-gm 0.05 1 0.1 0.2` (row 2's band at f0 = 5 kHz) | −0.8261 | −1.659 | −1.091 | 0.1995 |
| `phase-filter-gm 0.05 1 0.1 1000` | −0.8261 | −1.659 | −77.10 | 1000 |
| `phase-filter-gm 0.036 0.891251 0 1000` (vp 1 dB below vn) | −1.0483 | +0.410 | −3.376 | 0.977 |
| `phase-filter-gm 0.036 1.12202 0 1000` (vn 1 dB below vp) | −0.8255 | −1.665 | +3.468 | 1.122 |

The asymmetry moves the deviation either way, depending on which node is low. A parasitic makes
the filter lead: its phase falls as −(1 + g + p)x at low frequency instead of −2x, so a lowpass
matched to it needs its knee at 2·f0/(1 + g + p). The command always compares with the knee at
Gm1/(2π C_pf).

A Gm1/Gm2 of 0 is an ideal Gm2 of infinite transconductance, which gives the allpass, and passes. A
negative ratio is a transconductor with swapped inputs and fails. So do an asymmetry of 0 or
less, a negative parasitic, a top outside 0.001 to 1000, and a Gm1/Gm2 of 1/ASYMMETRY or more,
where α is no longer negative.

The model leaves out the capacitance at Gm2's output (C_pf's other plate) and the OTAs' output
conductance. Both come with the extracted phase_filter, and `signoff/pending` holds the row
`plan:sizing:phase_nodes` for them.

## Check against simulation

`benches/study_phase_filter.spice` is an AC run of the filter with ideal elements: Gm1 and Gm2 as
G sources, C_pf of 3.032 pF (20 `cap_cmim` units of 151.6 fF), C_p to ground, vn driven with an
AC amplitude of 1, and vp = −ASYMMETRY·vn from an E source. Gm1 is 100 nS, so f0 = 5.249 kHz. The
sweep runs from f0/1000 to 1000·f0 (5.25 Hz to 5.25 MHz, which covers 10 Hz to 1 MHz) at 100
points a decade, on the same grid as the sizing code. The deck's control block runs seven cases
through `alterparam`. For each case it prints the largest deviation of pf_out/vp from
−2·atan(f/f0) up to the case's top and where it lies, and α and the gain read at the top of the
sweep, 1000·f0.

The run was `ngspice -b benches/study_phase_filter.spice` (ngspice-45, one thread), against
`tclsh sizing/size.tcl phase-filter-gm R A P TOP` for each case, both at commit 91d8a31. The
equal-amplitude cases 1 and 2 give the same figures from `phase-filter 0.05` and
`phase-filter 0.036`.

| case | Gm1/Gm2 | asymmetry | C_p/C_pf | top | deviation computed | simulated | ratio | at f/f0 computed, simulated | α computed | simulated | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.05 | 1 | 0 | 1000 | 0.0931238° | 0.0931238° | 1.000000 | 1.7378, 1.7378 | −0.904762 | −0.90476 | 0.999998 |
| 2 | 0.036 | 1 | 0 | 1000 | 0.0482535° | 0.0482535° | 1.000001 | 1.7378, 1.7378 | −0.930502 | −0.9305 | 0.999998 |
| 3 | 0.036 | 0.891251 | 0 | 1000 | −3.37603° | −3.37603° | 0.999999 | 0.977237, 0.977237 | −1.04828 | −1.04828 | 1.000000 |
| 4 | 0.036 | 1.12202 | 0 | 1000 | 3.46757° | 3.46757° | 1.000001 | 1.12202, 1.12202 | −0.825531 | −0.825529 | 0.999998 |
| 5 | 0.05 | 1 | 0.1 | 0.2 | −1.09102° | −1.09102° | 1.000003 | 0.199526, 0.199526 | −0.826087 | not compared | |
| 6 | 0.05 | 1 | 0.1 | 1000 | −77.0990° | −77.0990° | 1.000000 | 1000, 999.999 | −0.826087 | not compared | |
| 7 | 0.0001 | 1 | 0.1 | 1000 | −2.72940° | −2.72940° | 1.000000 | 0.954993, 0.954992 | −0.908917 | −0.908864 | 0.999941 |

In cases 5 and 6 the second pole lies near x = 230, inside the sweep, so the gain at 1000·f0 is not
the plateau that α describes. Case 7 holds the parasitic's term of α, since its second pole lies
near x = 1.1·10⁵.

The tolerance is 1 % of each figure, |simulated/computed − 1| ≤ 0.01, the same 1 % on the gain in
dB (0.086 dB), and one grid step (a factor of 10^0.01) on the location. Both sides describe the
same ideal circuit, so they agree to the six printed digits, and to 6·10⁻⁵ in case 7, where the
second pole still reaches the gain at 1000·f0. A factor of 2 puts the ratio at 0.5 or 2, and a
swapped sign puts it at −1. A swapped asymmetry turns case 3 into case 4 (−3.376° against
+3.468°, a ratio of −0.97), and an α of the wrong sign leaves the filter without its phase
inversion, so both fail.

`tests/phase.test` runs the deck again and holds every case to this tolerance. It also runs the
deck's search on stand-in circuits from `tests/cases`: an allpass with a highpass and a lowpass
added, whose deviation is largest at the lower end of the sweep in one stand-in and at the upper
end in the other, a stand-in with a broken line and an absent one, which print no figures and so
fail the comparison.
