# Characterisation of the sample cells

The library's sample cells are two N cascode mirrors (1:4 of `ml` units with stacked-diode
cascodes, in one tiling and in two, at 125 nA a unit), two P mirrors (1:2 of `ml` units), two
P-input pairs (2 and 4 `wi` units a side) and two capacitor arrays (1:1 and 1:4 of `cmim_u`
units). Each has a bench of its own under `benches/`, and its rows are in `signoff/char.toml`. The rows check three things that
every block built from the tilers depends on: that the kit's mismatch agrees with the hand value, that
a mirror keeps its ratio, and that the tiling adds no ratio error of its own. The operating point and
the hand calculation of each bench are in the deck's header.

Unless a section says otherwise, the figures come from `signoff run signoff/rx.toml --only spec` at
commit 588acb2 (signoff 1.6c, ngspice-45, the kit's PSP 103 models, extracted netlists). The N
mirrors' figures come from the same command at fb643a2, where their benches run at 125 nA a unit
(section The N mirrors' current). The N mirrors were bare 1:4 mirrors until commit 0443ee7 and
are cascoded since, and until 1f104d1 they ran at 50 nA in. The figures of the bare mirrors, from
commit 37a2eb5, are kept where the text compares the two.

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
| nmir14_x1_sigma (1:4, 80 / 320 µm²) | 0.342 mV | 0.488 mV | 0.70 | met |
| nmir14_x2_sigma (2:8, 160 / 640 µm²) | 0.314 mV | 0.345 mV | 0.91 | met |
| pmir12_x1_sigma (1:2, 80 / 160 µm²) | 0.319 mV | 0.301 mV | 1.06 | met |
| pmir12_x2_sigma (2:4, 160 / 320 µm²) | 0.231 mV | 0.213 mV | 1.09 | met |
| ppair_x2_sigma (160 µm² a side) | 0.253 mV | 0.246 mV | 1.03 | met |
| ppair_x4_sigma (320 µm² a side) | 0.164 mV | 0.174 mV | 0.94 | met |

For a mirror the figure is the ratio error referred to the gate, ln(I_out/(ratio·I_in))/(gm/I),
with gm/I of the input diode measured in the same run by a ±5 % step of the input (50 nA for the
P mirrors, 125 nA a unit for the N mirrors). In the
cascoded N mirrors the gate is the lower devices' gate (inner node a), and the hand value counts
the lower devices alone. For a pair the figure is the differential gate voltage at which the two
drain currents are equal (50 nA tail, drains at 0.2 V). With 30 samples the estimate of σ itself
scatters by about 13 %.

nmir14_x1's 30 samples sit at the window's lower edge (0.341 mV). With 300 samples,
`signoff sim signoff/rx.toml nmir14_x1 --corner tt_0 --samples 300` at fb643a2 gives 0.469 mV,
0.96 of the hand value, and nmir14_x2 gives 0.335 mV, 0.97 (0.469 and 0.334 mV at 50 nA in, at
588acb2), so the 30-sample figure is a low draw and not a fault of the hand value.

## Ratio rows

Output at vdd/2, six corners, bound −2.5 % to +2.5 %. The P mirrors take 50 nA in, the N mirrors
125 nA a unit.

| row | worst | range over the six corners | status |
|---|---|---|---|
| nmir14_x1_ratio | +0.21 % at ff_85 | +0.02 to +0.21 % | met |
| nmir14_x2_ratio | +0.21 % at ff_85 | +0.02 to +0.21 % | met |
| pmir12_x1_ratio | +0.18 % at tt_85 | +0.14 to +0.18 % | met |
| pmir12_x2_ratio | +0.21 % at tt_85 | +0.16 to +0.21 % | met |

As bare 1:4 mirrors, at 37a2eb5, the N mirrors missed by +16.4 to +37.0 %. Their input diode sat at
0.19 V and their output at 0.6 V, and `sg13_lv_nmos` at L = 20 µm in weak inversion still gains
current with drain voltage. The stacked-diode cascodes hold each lower output device at its
input's drain voltage. At 50 nA in, nmir14_x2 still missed at ff_85 (+3.59 %, at 588acb2), because
its lower input diode carried 25 nA a unit and sat at 70 mV (2.3 UT), unsaturated. At 125 nA a unit
both samples meet the row with a tenth of its bound (next section). The P mirrors' input sits at a
source-gate voltage near 0.4 V, and the P device is flatter, so they need no cascode at this point.

## The N mirrors' current

At 85 °C the kit's long N devices conduct with V_GS = 0, 5.4 nA in an `ml` unit at ff_85. Every N
device must therefore carry at least 20 times that current at ff_85 (architecture, section 3.1),
which is 108 nA for an `ml` unit and 7.6 nA for the narrow long unit `nl` (0.5/50 µm, 0.38 nA). At
50 nA in, both samples broke the rule: nmir14_x1 carried 50 nA a unit and nmir14_x2 25 nA. Two
redraws meet it, and both were simulated for nmir14_x2 on its extracted netlist:

- `nl` units at 50 nA in, 25 nA a unit (`signoff sim signoff/rx.toml nmir14_x2 --corner C`, and
  `signoff/crossings.toml` for fs_85, at b645548 with the sample's unit set to `nl` in
  `lib/cells.tcl`);
- `ml` units at 250 nA in, 125 nA a unit, 23 times the unit's current at V_GS = 0 (the same
  command at fb643a2, as committed).

The lower input diode's voltage is the mean of the bench's `vg_lo` and `vg_hi`, so it is the
saturation margin of every lower device (UT is 23.5 mV at 0 °C and 30.9 mV at 85 °C). The area
is the cell's bounding box after `make layout`.

| nmir14_x2 | a unit | lower diode, ff_85 | lower diode, ss_0 | ratio, worst | equal drains, worst | area | supply |
|---|---|---|---|---|---|---|---|
| `ml`, 50 nA in (b645548) | 25 nA | 70 mV, 2.3 UT | 192 mV, 8.2 UT | +3.59 % (ff_85) | −0.130 % (ff_85) | 5 582 µm² | 250 nA |
| `nl`, 50 nA in | 25 nA | 222 mV, 7.2 UT | 331 mV, 14.1 UT | −1.19 % (ff_85) | −1.22 % (ff_85) | 8 061 µm² | 250 nA |
| `ml`, 250 nA in | 125 nA | 142 mV, 4.6 UT | 251 mV, 10.7 UT | +0.21 % (ff_85) | −0.136 % (ff_85) | 5 582 µm² | 1.25 µA |

The sample stays on `ml` units at 250 nA in. The `nl` redraw has the larger saturation margin, but
it misses the equal-drain row (±0.5 %) at ff_0 (−0.80 %), ff_85 (−1.22 %) and the fs_85 crossing
(−0.72 %), a row that `ml` meets.
That error is the gate current of the kit's thin oxide, which the output devices draw from the
input branch. `benches/study_nmos_gate.spice` (fb643a2, run as `ngspice -b` from a folder that
holds the kit's `.spiceinit`, with PDK_ROOT and PDK set) gives a diode-connected `nl` unit a gate current of 0.11 to 0.17 % of its
drain current between 0.1 and 0.5 V at ff_85, and an `ml` unit 0.012 to 0.020 %, so at one drain
current an `nl` unit loses about ten times as much. A 1:4 cascoded mirror has eight output gates
for every input unit's current, two levels of four, so it loses about eight times that share,
near 1 % on `nl` and 0.1 % on `ml`. With the kit's gate current switched off (a copy of the kit's
models with `swigate = 0` in `sg13g2_moslv_parm.lib`, the trial's extracted bench at ff_85, run
by hand), the `nl` trial's equal-drain error falls from −1.22 % to 0.000 % and its ratio error to
+0.03 %. The `nl` tiling is also larger (8 061 against 5 582 µm²), because its 50 µm gates lie
along the row.

Note that the sample is no longer a pattern for the receiver's bias mirrors, which carry tens of
nA: at 125 nA a unit a 1:4 mirror draws 625 nA of the supply row's 3 µA. A bias mirror at tens of
nA that keeps the rule must use `nl` units and take about 1 % of systematic error at ff from their
gate current, or mirror with P devices.

nmir14_x1 was checked the same way. At 50 nA in its one input unit carried 50 nA, under 108 nA, so
it did not meet the rule. Its bench now runs at 125 nA in, 125 nA a unit as in nmir14_x2, and its
cell is unchanged, so the ring sample `nmir14_x1_ptap` and the planted faults, which name its
geometry, are not touched.

Six corners, `signoff sim signoff/rx.toml nmir14_x2 --corner C` at fb643a2 (σ of 30 samples at each
corner; the row gates at tt_0 only):

| corner | ratio error | equal drains | σ |
|---|---|---|---|
| tt_0 | +0.047 % | −0.030 % | 0.314 mV |
| tt_85 | +0.134 % | −0.041 % | 0.313 mV |
| ff_0 | +0.019 % | −0.093 % | 0.313 mV |
| ff_85 | +0.210 % | −0.136 % | 0.303 mV |
| ss_0 | +0.032 % | −0.010 % | 0.314 mV |
| ss_85 | +0.110 % | −0.013 % | 0.315 mV |

nmir14_x1 gives the same ratio and equal-drain errors to the third digit, because it runs at the
same current a unit. Its 30-sample σ is 0.327 to 0.342 mV over the six corners.

## The tiling's own ratio error

Rows `*_ratio_vdseq`, six corners, bound −0.5 % to +0.5 %, from `signoff run signoff/rx.toml` at
commit cd24286. What is left of the ratio error with the output held at the input's voltage belongs
to the layout (unit counts, centroid, dummies, routing). The bound is a fifth of the 2.5 % a mirror
may take.

| row | range over the six corners | status |
|---|---|---|
| nmir14_x1_ratio_vdseq | −0.136 to −0.010 % (cascoded, 125 nA a unit, fb643a2) | met |
| nmir14_x2_ratio_vdseq | −0.136 to −0.010 % (cascoded, 125 nA a unit, fb643a2) | met |
| pmir12_x1_ratio_vdseq | −0.258 to −0.056 % (worst ff_85) | met |
| pmir12_x2_ratio_vdseq | −0.282 to −0.061 % (worst ff_85) | met |

The P mirrors' residue grows at 85 °C and at ff, where junction leakage is largest. At 50 nA a
quarter of a nA of leakage is 0.25 %. This reading is an inference, because the leakage was not
measured in a run of its own. A bench that measures it (the output node's diffusion against the
n-well, at ff_85) belongs to the bias and OTA steps, where currents fall to a few nA.

## Crossings

Every sample cell's bench was run once at each crossing corner of `signoff/crossings.toml`
(architecture, section 9), outside CI, at commit 2b10130, the cascoded N mirrors again at
588acb2, and at 125 nA a unit at fb643a2, with the same command:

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
| nmir14_x1 | +0.032 % | +0.153 % | +0.210 % | +0.032 % | +0.042 % | +0.156 % | met |
| nmir14_x2 | +0.032 % | +0.153 % | +0.210 % | +0.032 % | +0.042 % | +0.156 % | met |
| pmir12_x1 | +0.139 % | +0.083 % | +0.144 % | +0.139 % | +0.175 % | +0.181 % | met |
| pmir12_x2 | +0.161 % | +0.109 % | +0.166 % | +0.161 % | +0.182 % | +0.209 % | met |

Ratio error with equal drain voltages (`err_vdseq_pct`), a row of −0.5 to +0.5 %:

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | −0.010 % | −0.136 % | −0.136 % | −0.010 % | −0.017 % | −0.075 % | met |
| nmir14_x2 | −0.010 % | −0.136 % | −0.136 % | −0.010 % | −0.017 % | −0.075 % | met |
| pmir12_x1 | −0.059 % | −0.258 % | −0.258 % | −0.059 % | −0.150 % | −0.083 % | met |
| pmir12_x2 | −0.067 % | −0.282 % | −0.282 % | −0.067 % | −0.170 % | −0.090 % | met |

σ over 30 samples at the crossing (the windows of the mismatch rows above):

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | 0.342 mV | 0.327 mV | 0.327 mV | 0.342 mV | 0.342 mV | 0.334 mV | missed |
| nmir14_x2 | 0.314 mV | 0.302 mV | 0.303 mV | 0.314 mV | 0.314 mV | 0.309 mV | met |
| pmir12_x1 | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.320 mV | met |
| pmir12_x2 | 0.231 mV | 0.229 mV | 0.229 mV | 0.231 mV | 0.231 mV | 0.229 mV | met |
| ppair_x2 | 0.253 mV | 0.252 mV | 0.252 mV | 0.253 mV | 0.253 mV | 0.252 mV | met |
| ppair_x4 | 0.164 mV | 0.165 mV | 0.165 mV | 0.164 mV | 0.164 mV | 0.165 mV | met |

Every cell works at every crossing. At 125 nA a unit both cascoded N mirrors meet their ratio
rows at every crossing, with +0.21 % at most. At 50 nA in (588acb2) nmir14_x2 had missed at
ff_85_lv (+3.33 %) and ff_85_capwcs (+3.59 %).

At 50 nA in, the cascoded N mirrors' σ fell below its window at the 85 °C crossings, by 14 to 26 %
against tt_0, because the figure divides by gm/I of a lower input diode near or below 4 UT there.
At 125 nA a unit the fall is under 5 %, and nmir14_x2 stays inside its window at every crossing.
nmir14_x1 still reads 0.327 mV at ff_85_lv and ff_85_capwcs and 0.334 mV at fs_85, under its
window's 0.341 mV. Its 30 samples are a low draw that already sits at the window's edge at tt_0
(0.342 mV), and 300 samples put it back inside: `signoff sim signoff/crossings.toml nmir14_x1
--corner ff_85_lv --samples 300` at fb643a2 gives 0.450 mV, 0.92 of the hand value (nmir14_x2 0.322 mV,
0.93). The σ rows gate only at tt_0, and the 30-sample misses of nmir14_x1 stand in
`signoff/pending` as `plan:crossing:nmir14_sigma`.

Note that these benches are DC sweeps with no passive element, so the two passive crossings give
the same figures as their MOS corner (ss_0_capbcs equals ss_0). The passive crossings start to
matter with the capacitor arrays and the filters. The pairs' benches print only their mismatch
figure, so the pairs have no nominal figure at a crossing.

## Capacitor arrays

`caparray_11` holds two capacitors, a and b, of 8 units each in a 4 × 4 checkerboard inside a ring
of 20 dummy units (6 × 6 units, 6 127 µm²). `caparray_14` holds the gain stage's 1:4: a has 2 units
in the middle column and b has 8 around them, inside a ring of 18 dummies (4 × 7 units, 4 745 µm²).
Both pass drc, lvs and pex. Each capacitor is measured from the shared top plate, with every other
port at AC ground, so the figure is the capacitance that sets a ratio at the summing node. The
kit's model gives a unit 151.6 fF (1.5 fF/µm² of area and 40 aF/µm of edge). The figures come from
`make test` (its `signoff run signoff/rx.toml`) at commit 5f17e33, and the per-capacitor values and
the crossings from the same commit with

    for b in caparray_11 caparray_14; do
      for c in tt_0 tt_85 ff_0 ff_85 ss_0 ss_85; do signoff sim signoff/rx.toml $b --corner $c; done
      for c in ff_85_capwcs ss_0_capbcs; do signoff sim signoff/crossings.toml $b --corner $c; done
    done

| cell | capacitor | units | hand | extracted, tt_0 | wiring a unit |
|---|---|---|---|---|---|
| caparray_11 | a | 8 | 1212.8 fF | 1220.1 fF | 0.91 fF |
| caparray_11 | b | 8 | 1212.8 fF | 1220.2 fF | 0.93 fF |
| caparray_14 | a | 2 | 303.2 fF | 305.1 fF | 0.96 fF |
| caparray_14 | b | 8 | 1212.8 fF | 1219.9 fF | 0.89 fF |

The wiring's share is the extracted value less the hand value, over the unit count. Most of it is
the TopMetal1 pad's and straps' fringe to the unit's own bottom plate. The mesh gives every unit a
strap on each side, so this share is nearly the same for every unit. The top plate's drop to its
track adds a little to one unit, which is why the drop is placed on the capacitor with the most
units.

Ratio rows, bound −0.5 % to +0.5 % (the reason is written above the rows in `signoff/char.toml`):

| row | six corners | ff_85_capwcs | ss_0_capbcs | status |
|---|---|---|---|---|
| caparray_11_ratio | +0.0070 % | +0.0063 % | +0.0077 % | met |
| caparray_14_ratio | −0.0405 % | −0.0369 % | −0.0449 % | met |

The MOS corners do not reach the capacitors, and the model's temperature term raises both
capacitors of an array alike (by 0.03 % at 85 °C), so the six corners agree to the fourth digit. The
capacitor corners scale every unit by about ±10 % (1340.5 fF and 1100.1 fF for caparray_11's a) while
the wiring stays put, so the wiring's share, and with it the ratio error, changes by under 0.005 %.

## Cost

The rows add 4 mirror benches × (6 corners + 30 samples at tt_0) + 2 pair benches × 30 samples
= 204 ngspice runs to a whole sign-off run, each a short DC sweep. `signoff run signoff/rx.toml
--only spec` took 8.3 s of wall time on an 8-core machine (41.8 s of CPU) at commit 37a2eb5,
including the locked rx_top rows, which fail at once for want of benches. The 36 crossing runs took
about 3 s each. With the OTA's rows (`doc/ota_wr.md`) the same command took 57 s at 588acb2.
