# Characterisation of the sample cells

The library's sample cells are two N mirrors (1:4 of `ml` units, in one row and in two), two P
mirrors (1:2 of `ml` units) and two P-input pairs (2 and 4 `wi` units a side). Each has a bench of
its own under `benches/`, and its rows are in `signoff/char.toml`. The rows check three things that
every block built from the tilers depends on: that the kit's mismatch agrees with the hand value, that
a mirror keeps its ratio, and that the tiling adds no ratio error of its own. The operating point and
the hand calculation of each bench are in the deck's header.

Unless a section says otherwise, the figures come from `signoff run signoff/rx.toml --only spec` at
commit 37a2eb5 (signoff 1.6c, ngspice-45, the kit's PSP 103 models, extracted netlists). The column
"Vds equal" and the input voltages come from `signoff sim signoff/rx.toml BENCH` at the same commit.

## Hand values of mismatch

The kit's MOS mismatch parameters (the lv MOS mismatch library of the IHP SG13G2 ngspice models)
give each device its own threshold shift with σ = 3.9 mV·µm/√(WL) for `sg13_lv_nmos` and
2.2 mV·µm/√(WL) for `sg13_lv_pmos`. These are one device's σ, not a pair's. The Pelgrom A_VT of a
pair is √2 larger, 5.52 and 3.11 mV·µm. The kit also draws a current factor (0.5 %·µm and
0.33 %·µm over √(WL)) and absolute width and length shifts (4 nm, 2 nm). At these sizes they add
under 2 % to σ, so the hand values use the threshold term alone:

| cell | hand σ |
|---|---|
| mirror, input area A_in, output area A_out | A_VT·√((1/A_in + 1/A_out)/2) |
| pair, area WL a side | A_VT/√(WL) |

Had 3.9 and 2.2 mV·µm been read as a pair's A_VT, every hand value would be √2 low and the ratios
below would be 1.29 to 1.53, so four of the six rows would fail their window.

## Mismatch rows

30 samples at tt_0, window 0.7 to 1.4 times the hand value.

| row | simulated σ | hand | simulated / hand | status |
|---|---|---|---|---|
| nmir14_x1_sigma (1:4, 80 / 320 µm²) | 0.504 mV | 0.488 mV | 1.03 | met |
| nmir14_x2_sigma (2:8, 160 / 640 µm²) | 0.315 mV | 0.345 mV | 0.91 | met |
| pmir12_x1_sigma (1:2, 80 / 160 µm²) | 0.319 mV | 0.301 mV | 1.06 | met |
| pmir12_x2_sigma (2:4, 160 / 320 µm²) | 0.231 mV | 0.213 mV | 1.09 | met |
| ppair_x2_sigma (160 µm² a side) | 0.253 mV | 0.246 mV | 1.03 | met |
| ppair_x4_sigma (320 µm² a side) | 0.164 mV | 0.174 mV | 0.94 | met |

For a mirror the figure is the ratio error referred to the gate, ln(I_out/(ratio·I_in))/(gm/I),
with gm/I of the input diode measured in the same run by a ±5 % step of the 50 nA input. For a
pair it is the differential gate voltage at which the two drain currents are equal (50 nA tail,
drains at 0.2 V). With 30 samples the estimate of σ itself scatters by about 13 %.

## Ratio rows

50 nA in, output at vdd/2, six corners, bound −2.5 % to +2.5 %.

| row | worst | range over the six corners | Vds equal | status |
|---|---|---|---|---|
| nmir14_x1_ratio | +24.3 % at ff_85 | +16.4 to +24.3 % | −0.06 to 0.00 % | missed |
| nmir14_x2_ratio | +37.0 % at ff_85 | +19.2 to +37.0 % | −0.07 to 0.00 % | missed |
| pmir12_x1_ratio | +0.18 % at tt_85 | +0.14 to +0.18 % | −0.26 to −0.06 % | met |
| pmir12_x2_ratio | +0.21 % at tt_85 | +0.16 to +0.21 % | −0.28 to −0.06 % | met |

The N mirrors miss by a factor of 7 to 15 because of the drain voltage. The input diode sits at
0.19 V (nmir14_x1) and 0.16 V (nmir14_x2) at tt_0 and the output at 0.6 V, and `sg13_lv_nmos` at
L = 20 µm in weak inversion still gains current with drain voltage. A second copy in the same bench,
with its output held at its own input's voltage ("Vds equal"), is within 0.07 % at every corner, so
tiling and matching are not the cause. The P mirrors' input sits at a source-gate voltage near
0.4 V, closer to the 0.6 V across the output, and the P device is flatter. The bound was not
widened. The two rows are on the pending list until the cascoded mirror exists.

## The tiling's own ratio error

Rows `*_ratio_vdseq`, six corners, bound −0.5 % to +0.5 %, from `signoff run signoff/rx.toml` at
commit cd24286. What is left of the ratio error with the output held at the input's voltage belongs
to the layout (unit counts, centroid, dummies, routing). The bound is a fifth of the 2.5 % a mirror
may take.

| row | range over the six corners | status |
|---|---|---|
| nmir14_x1_ratio_vdseq | −0.065 to −0.005 % | met |
| nmir14_x2_ratio_vdseq | −0.066 to −0.005 % | met |
| pmir12_x1_ratio_vdseq | −0.258 to −0.056 % (worst ff_85) | met |
| pmir12_x2_ratio_vdseq | −0.282 to −0.061 % (worst ff_85) | met |

The P mirrors' residue grows at 85 °C and at ff, where junction leakage is largest. At 50 nA a
quarter of a nA of leakage is 0.25 %. This reading is an inference, because the leakage was not
measured in a run of its own. A bench that measures it (the output node's diffusion against the
n-well, at ff_85) belongs to the bias and OTA steps, where currents fall to a few nA.

## Crossings

Every sample cell's bench was run once at each crossing corner of `signoff/crossings.toml`
(architecture, section 9), outside CI, at commit 2b10130:

    for b in nmir14_x1 nmir14_x2 pmir12_x1 pmir12_x2 ppair_x2 ppair_x4; do
      for c in ss_0 ff_85_lv ff_85_capwcs ss_0_capbcs sf_0 fs_85; do
        signoff sim signoff/crossings.toml $b --corner $c
      done
    done

| corner | process | vdd | temp | passives |
|---|---|---|---|---|
| ss_0 | ss | 1.2 V | 0 °C | typical |
| ff_85_lv | ff | 1.08 V | 85 °C | typical |
| ff_85_capwcs | ff | 1.2 V | 85 °C | cap wcs |
| ss_0_capbcs | ss | 1.2 V | 0 °C | cap bcs |
| sf_0 | sf | 1.2 V | 0 °C | typical |
| fs_85 | fs | 1.2 V | 85 °C | typical |

Ratio error at vdd/2 (`ratio_err_pct`), a row of −2.5 to +2.5 %:

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | +16.37 % | +22.31 % | +24.30 % | +16.37 % | +16.88 % | +21.72 % | missed |
| nmir14_x2 | +19.24 % | +34.63 % | +36.99 % | +19.24 % | +19.74 % | +31.31 % | missed |
| pmir12_x1 | +0.139 % | +0.083 % | +0.144 % | +0.139 % | +0.175 % | +0.181 % | met |
| pmir12_x2 | +0.161 % | +0.109 % | +0.166 % | +0.161 % | +0.182 % | +0.209 % | met |

Ratio error with equal drain voltages (`err_vdseq_pct`), a row of −0.5 to +0.5 %:

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | −0.005 % | −0.065 % | −0.065 % | −0.005 % | −0.008 % | −0.035 % | met |
| nmir14_x2 | −0.005 % | −0.066 % | −0.066 % | −0.005 % | −0.008 % | −0.036 % | met |
| pmir12_x1 | −0.059 % | −0.258 % | −0.258 % | −0.059 % | −0.150 % | −0.083 % | met |
| pmir12_x2 | −0.067 % | −0.282 % | −0.282 % | −0.067 % | −0.170 % | −0.090 % | met |

σ over 30 samples at the crossing (the windows of the mismatch rows above):

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | 0.504 mV | 0.446 mV | 0.445 mV | 0.504 mV | 0.504 mV | 0.465 mV | met |
| nmir14_x2 | 0.315 mV | 0.246 mV | 0.246 mV | 0.315 mV | 0.315 mV | 0.264 mV | met |
| pmir12_x1 | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.320 mV | met |
| pmir12_x2 | 0.231 mV | 0.229 mV | 0.229 mV | 0.231 mV | 0.231 mV | 0.229 mV | met |
| ppair_x2 | 0.253 mV | 0.252 mV | 0.252 mV | 0.253 mV | 0.253 mV | 0.252 mV | met |
| ppair_x4 | 0.164 mV | 0.165 mV | 0.165 mV | 0.164 mV | 0.164 mV | 0.165 mV | met |

Every cell works at every crossing, and every row but the two N mirrors' ratio rows is met. Those
two miss at the crossings as they do at the six corners, by the same drain-voltage cause. The
worst is ff_85_capwcs, which for these benches is ff_85 itself, with the output at 0.6 V. They
stand in `signoff/pending` as `plan:crossing:nmir14_x1_ratio` and `plan:crossing:nmir14_x2_ratio`.
No crossing is worse than the specification's own corners by a new cause.

Note that these benches are DC sweeps with no passive element, so the two passive crossings give
the same figures as their MOS corner (ss_0_capbcs equals ss_0). The passive crossings start to
matter with the capacitor arrays and the filters. The pairs' benches print only their mismatch
figure, so the pairs have no nominal figure at a crossing. The N mirrors' σ falls by 10 to 20 % at
85 °C and stays inside its window. Its cause was not studied. The hand value has no temperature
term, and the σ rows gate only at tt_0.

## Cost

The rows add 4 mirror benches × (6 corners + 30 samples at tt_0) + 2 pair benches × 30 samples
= 204 ngspice runs to a whole sign-off run, each a short DC sweep. `signoff run signoff/rx.toml
--only spec` took 8.3 s of wall time on an 8-core machine (41.8 s of CPU) at commit 37a2eb5,
including the locked rx_top rows, which fail at once for want of benches. The 36 crossing runs took
about 3 s each.
