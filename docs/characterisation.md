# Characterisation of the sample cells

The rows of signoff/char.toml (included by the sign-off configuration) and what they gave.
The benches, their operating points and the hand calculations are in benches/ (one deck for
each cell; the hand calculation is in the deck's header).

All figures below come from `signoff run signoff/rx.toml --only spec` at commit 37a2eb5
(signoff 1.6c, ngspice-45, the kit's PSP 103 models, extracted netlists). The column
"Vds equal" and the input voltage come from `signoff sim signoff/rx.toml BENCH` (BENCH one of the
four mirrors) at the same commit.

## Hand values of mismatch

The kit's MOS mismatch parameters (IHP SG13G2 ngspice models, the lv MOS mismatch library)
give each device its own threshold shift with sigma = 3.9 mV*um/sqrt(WL) (sg13_lv_nmos) and
2.2 mV*um/sqrt(WL) (sg13_lv_pmos). These are one device's sigma, not a pair's: the Pelgrom
A_VT of a pair is sqrt(2) times as large, 5.52 and 3.11 mV*um. The kit also draws a current
factor (factuo: 0.5 %*um and 0.33 %*um over sqrt(WL)) and absolute width and length shifts
(4 nm, 2 nm). At these sizes and gm/I those add under 2 % to sigma, so the hand values use
the threshold term alone:

- mirror, input area A_in and output area A_out: sigma = A_VT*sqrt((1/A_in + 1/A_out)/2)
- pair, area WL on each side: sigma = A_VT/sqrt(WL)

Had 3.9 and 2.2 mV*um been read as the pair's A_VT, every hand value would be sqrt(2) low
and the ratios below would be 1.29 to 1.53: four of the six rows would fail their window.

## Mismatch rows (30 samples, tt_0, window 0.7 to 1.4 times the hand value)

| Row | Simulated sigma | Hand | Simulated / hand | Status |
|---|---|---|---|---|
| nmir14_x1_sigma (1:4, 80 / 320 um2) | 0.504 mV | 0.488 mV | 1.03 | met |
| nmir14_x2_sigma (2:8, 160 / 640 um2) | 0.315 mV | 0.345 mV | 0.91 | met |
| pmir12_x1_sigma (1:2, 80 / 160 um2) | 0.319 mV | 0.301 mV | 1.06 | met |
| pmir12_x2_sigma (2:4, 160 / 320 um2) | 0.231 mV | 0.213 mV | 1.09 | met |
| ppair_x2_sigma (160 um2 a side) | 0.253 mV | 0.246 mV | 1.03 | met |
| ppair_x4_sigma (320 um2 a side) | 0.164 mV | 0.174 mV | 0.94 | met |

Mirrors: the ratio error referred to the gate, ln(I_out/(ratio*I_in))/(gm/I), with gm/I of
the input diode measured in the same run by a +-5 % step of the input current (50 nA).
Pairs: the differential gate voltage at which the two drain currents are equal (50 nA tail,
drains at 0.2 V). With 30 samples the estimate of sigma itself scatters by about 13 %.

## Ratio rows (50 nA in, output at vdd/2, six corners, bound -2.5 % to +2.5 %)

| Row | Worst | Range over the six corners | Vds equal | Status |
|---|---|---|---|---|
| nmir14_x1_ratio | +24.3 % at ff_85 | +16.4 to +24.3 % | -0.06 to 0.00 % | missed |
| nmir14_x2_ratio | +37.0 % at ff_85 | +19.2 to +37.0 % | -0.07 to 0.00 % | missed |
| pmir12_x1_ratio | +0.18 % at tt_85 | +0.14 to +0.18 % | -0.26 to -0.06 % | met |
| pmir12_x2_ratio | +0.21 % at tt_85 | +0.16 to +0.21 % | -0.28 to -0.06 % | met |

The N mirrors miss by a factor of 7 to 15. The cause is the drain voltage: the input diode
sits at 0.19 V (nmir14_x1) and 0.16 V (nmir14_x2) at tt_0, the output at 0.6 V, and the
kit's sg13_lv_nmos at L = 20 um in weak inversion still gains current with drain voltage.
A second copy in the same bench with its output held at its own input's voltage ("Vds equal")
is within 0.07 % at every corner, so tiling and matching are not the cause. The P mirrors'
input sits at a source-gate voltage near 0.4 V, closer to the 0.6 V across the output, and
the P device is flatter. The bound was not widened; the two rows are on the pending list.

## Cost

Simulations these rows add to a whole run: 4 mirror benches x (6 corners + 30 samples at
tt_0) + 2 pair benches x 30 samples = 144 + 60 = 204 ngspice runs, each a short DC sweep.
`signoff run signoff/rx.toml --only spec` took 8.3 s of wall time on this 8-core machine
(41.8 s of CPU), which includes the locked rx_top rows failing at once for want of benches.

## The tiling's own ratio error (rows `*_ratio_vdseq`, six corners, bound -0.5 % to +0.5 %)

The "Vds equal" copy became a row of its own: what is left of the ratio error when the output
is held at the input's voltage is the layout's (unit counts, centroid, dummies, routing). The
bound is a fifth of the 2.5 % a mirror may take. From `signoff run signoff/rx.toml` at commit
cd24286:

| Row | Range over the six corners | Status |
|---|---|---|
| nmir14_x1_ratio_vdseq | -0.065 to -0.005 % | met |
| nmir14_x2_ratio_vdseq | -0.066 to -0.005 % | met |
| pmir12_x1_ratio_vdseq | -0.258 to -0.056 % (worst ff_85) | met |
| pmir12_x2_ratio_vdseq | -0.282 to -0.061 % (worst ff_85) | met |

The P mirrors' residue grows at 85 C and at ff, where junction leakage is largest; at 50 nA a
quarter of a nA of leakage is 0.25 %. That reading is an inference: the leakage was not
measured in a run of its own. A bench that measures it (the output node's diffusion against
the n-well, at ff_85) belongs to the bias and OTA steps, where currents fall to a few nA
(architecture, section 13).
