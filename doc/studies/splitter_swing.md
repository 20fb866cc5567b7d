# Splitter swing under a background move

Which splitter gain G keeps vn and vp inside the P-input range when the background moves over its
whole range under the largest pulses? The splitter's DC element follows only below 1 Hz, so a
background move inside the range reaches vn and vp whole, multiplied by G (the second review of
the plan, case 1, DR-16).

## Run

No splitter exists yet, so the deck of the study *Background move at the photoreceptor* computes
its outputs from the simulated move of vph. A first-order high-pass at 1 Hz, the fastest the plan
allows, passes k = 0.969 of a 10 ms ramp. The deck uses vref = 0.4 V and the P-input ceiling of
0.6 V at ss_0 from architecture, section 3.1. All figures below come from the same run as that
study, deck `benches/study_case1_background.spice` at commit 6865e06, ngspice-45 on one thread:

```sh
for p in ss tt ff; do
  git -C $REPO show 6865e06:benches/study_case1_background.spice \
    | sed "s/mos_ss/mos_$p/" > c1_$p.spice
  ngspice -b c1_$p.spice > c1_$p.log
done; grep '^c1 ' c1_*.log
```

The deck also prints a rough single-device estimate of the P-input range, from one `wi` P-MOS at
50 nA with a 4 UT tail above an `ml` N-MOS load. No OTA was simulated.

## Results

Splitter outputs at ss_0 with the receptor's gate at 1.0 V:

| G | Rise: vn (no pulse) | Rise: vn + amp-4 pulse | Rise: vp − amp-4 pulse | Fall: vp | Fall: vn | Rise: time vn + amp-4 pulse stays above 0.6 V |
|---|---|---|---|---|---|---|
| 1 | 0.513 V | 0.568 V | 0.232 V | 0.513 V | 0.287 V | 0 |
| 2 | 0.627 V | 0.736 V | 0.064 V | 0.627 V | 0.173 V | 146 ms (≈ 5 100 pulses) |
| 4 | 0.854 V | 1.073 V | −0.273 V | 0.853 V | −0.053 V | always (G·P4 > 0.2 V) |

At ss_85, on a rise with an amp-4 pulse:

| G | vn + amp-4 pulse | vp − amp-4 pulse |
|---|---|---|
| 1 | 0.615 V | 0.185 V |
| 2 | 0.830 V | −0.030 V |

The plan fixes no ceiling at 85 °C. The single-device estimate puts the ceiling near 0.75 V at
ss_0 and 0.80 V at ss_85, and the floor between −0.04 V and +0.04 V.

## What follows

With G = 2, vn is above the 0.6 V ceiling before any pulse and stays out of range with an amp-4
pulse for about 150 ms, and a fall in light puts vp over the same ceiling. The second review's
hand figure of 0.65 V for vn was slightly high, and it leads to the same result.

The budget therefore adds the background move to every swing check. For each corner, budget.tcl
takes the simulated move ΔV_bg = vph(30 nA) − vph(3 µA), multiplies it by the fraction k that the
splitter's DC element passes in the bg_move row's ramp, and adds the result in both directions, to
both nodes, against the input range of the OTA instance that reads each node:

- rise: vref + G·(k·ΔV_bg + P_max) ≤ V_ceil for vn, and vref − G·(k·ΔV_bg + P_max) ≥ V_floor for vp.
- fall: vref + G·k·ΔV_bg ≤ V_ceil for vp, and vref − G·k·ΔV_bg ≥ V_floor for vn.

With a linear DC element at 1 Hz or below, vref = 0.4 V and a 0.6 V ceiling, this admits only
G = 1 (G ≤ 0.2/(0.113 + 0.055) = 1.19 at ss_0), and G = 1 only if the ceiling at 85 °C is at
least 0.62 V. A larger G needs the splitter to change in one of these ways:

- a DC element that is slow (≤ 1 Hz) for small signals and fast for an excursion beyond
  G·(P_max + the sawtooth's move), such as two weak-inversion devices back to back across the
  feedback capacitor
- vref set by the budget between the floor and the ceiling
- a reference that follows the background

Whichever is chosen must leave row 2 (phase, 10 Hz to 1 kHz) as it is.

The bg_move row decides, and it stands in `signoff/pending` as `plan:row:bg_move`. As this study
proposed it, the background ramps from 30 nA to 3 µA under amp-4 pulses and back under amp-1
pulses, each ramp 10 ms long, with 35 kHz pulses at amp times the background under them. No pulse
may be missed by the locked good-cycle rule over the ramp and 10 ms after it, at six corners.
That is 12 runs of 700 periods, about 8 400 periods, which raises the CI count of architecture,
section 9, from about 11 500 to about 19 900 periods. If the total does not fit, the offset search
is shortened, never this row. The later count of DR-24 holds the state for only 1 ms after the
ramp, because the state only eases after the ramp's end.
