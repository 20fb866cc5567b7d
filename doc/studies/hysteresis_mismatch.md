# Mismatch of the hysteresis width

Can mismatch of the comparator's two trip mirrors remove its hysteresis? Architecture,
section 3.2, designed 1.5 mV of hysteresis at vph, about 1.35 mV at the comparator input with
G = 1, and the hysteresis exists only while r10·r11 > 1. The second review of the plan (case 3,
DR-18) put the σ of each ratio at 3.9/√100 = 0.39 mV and the width's σ at 0.55 mV, so that
3σ = 1.65 mV, and noted that no row measured the width.

## Run

The deck holds three 1:1 N-MOS mirrors in weak inversion: 10/10 µm (100 µm²) at 10 nA and at
50 nA, and one `wi` unit a side (80 µm²) at 20 nA. Both devices of each mirror are saturated at
equal V_DS. The ratio error is referred to the gate through nUT, taken from a copy without
mismatch. Mismatch comes from the `mos_tt_mismatch` section of the kit's `cornerMOSlv.lib`, with
fixed seeds. The run used seeds 1 to 30 at tt_0 and tt_85 (the CI count), then seeds 1 to 300.

The deck is `benches/study_case3_mismatch.spice` at commit 6865e06. It ran in ngspice-45 on one
thread, from a run folder outside the repository that held a copy of the kit's ngspice start-up
file:

```sh
git -C $REPO show 6865e06:benches/study_case3_mismatch.spice > c3.spice
ngspice -b c3.spice > c3.log
sed 's/^set nseed = 30/set nseed = 300/' c3.spice > c3_300.spice
ngspice -b c3_300.spice > c3_300.log; grep '^c3 ' c3*.log
```

## Results

σ referred to the gate. The last column gives the second review's hand figure and the figure from
the kit's per-instance convention.

| Quantity | 30 seeds (tt_0 / tt_85) | 300 seeds (tt_0 / tt_85) | Hand: review / kit per instance |
|---|---|---|---|
| one 1:1 ratio, 100 µm², 10 nA | 0.52 / 0.52 mV | 0.56 / 0.56 mV | 0.39 / 0.55 mV |
| one 1:1 ratio, 100 µm², 50 nA | 0.69 / 0.68 mV | 0.58 / 0.58 mV | 0.39 / 0.55 mV |
| one 1:1 ratio, 80 µm² `wi`, 20 nA | 0.70 / 0.71 mV | 0.64 / 0.64 mV | 0.44 / 0.62 mV |
| width, two 100 µm² ratios, pooled | 0.86 mV | 0.80 mV | 0.55 / 0.78 mV |
| 3σ of the width | 2.57 mV | 2.41 mV | 1.65 / 2.34 mV |
| 1.35 mV − 3σ | −1.22 mV | −1.06 mV | −0.30 / −0.99 mV |

The kit draws delvto separately for each instance, with σ = 3.9 mV·µm/√(W·L). A ratio of two
devices therefore has √2 times that σ, 0.55 mV at 100 µm² rather than 0.39 mV. The simulation
agrees with 0.55 mV, and the result does not depend on temperature.

The same run prints V_GS of a diode-connected copy of each device at its current. It is 72 to
129 mV at 0 °C and 12 to 55 mV at 85 °C, against 4 UT = 94 and 123 mV.

## What follows

The case holds and is worse than the review stated. At 3σ the hysteresis is gone, and at the 3σ
tail it is inverted. Even four load devices of about 320 µm² each bring mean − 3σ only to zero.

A diode-connected weak-inversion N-MOS load of these sizes is not saturated, while the trip law
nUT·ln r (the reference thesis, section 5.2.1, eq. 5.9) assumes saturation.

budget.tcl must therefore follow these rules:

- Mismatch follows the kit's per-instance convention. The σ of one ratio is
  A·√(1/A_a + 1/A_b), where A is the kit's per-device 3.9 mV·µm for N-MOS and 2.2 mV·µm for
  P-MOS. The same convention applies to every pair in the offset budget of architecture,
  section 7.
- σ_w = √(σ_r10² + σ_r11²)·gm_load/gm_in.
- The designed width at the comparator input, W = nUT·ln(r10·r11), must satisfy
  W − 3σ_w ≥ 8·v_n at tt_0 and tt_85, with V+ and V− inside the window of architecture,
  section 3.2. budget.tcl chooses r10, r11 and the load areas to meet this. At 100 µm² it needs
  W ≥ 2.4 mV + 8·v_n, well above the 1.35 mV planned at the time.
- Each load must have V_DS ≥ 4 UT at ff_85. Where the loads cannot, the trips come from a
  simulated fit, not from the law.

The factor 8 keeps a return crossing below a 5.7σ excursion of the noise difference, about 10⁻⁸
for each independent sample.

The hysteresis_width row measures the rising minus the falling trip of the extracted comparator
with a slow differential triangle, 30 seeds at tt_0 and tt_85. Its mean − 3σ must be at least 8
times the rms noise at the decision point, taken from a `.noise` run of pf_out − lp_out on rx_top
over 10 Hz to 1 MHz at ibg 30 nA and 3 µA, plus the comparator's input noise. The unity-ratio
fault must also fail it. The row stands in `signoff/pending` as `plan:row:hysteresis_width`.

The width is measured on the comparator cell because d stays near zero for slow light changes,
since the two paths match in phase below 1 kHz. Offsets ahead of the comparator's ratio stages
move both trips together and cancel in the width. Row 3 still measures the rising trip from PH.
