# Characterisation of the sample cells

The library's sample cells are two N cascode mirrors (1:4 of `ml` units with stacked-diode
cascodes, in one tiling and in two), two P mirrors (1:2 of `ml` units), two P-input pairs (2 and 4 `wi` units a side) and two capacitor arrays (1:1 and 1:4 of `cmim_u` units). Each has a bench of
its own under `benches/`, and its rows are in `signoff/char.toml`. The rows check three things that
every block built from the tilers depends on: that the kit's mismatch agrees with the hand value, that
a mirror keeps its ratio, and that the tiling adds no ratio error of its own. The operating point and
the hand calculation of each bench are in the deck's header.

Unless a section says otherwise, the figures come from `signoff run signoff/rx.toml --only spec` at
commit 588acb2 (signoff 1.6c, ngspice-45, the kit's PSP 103 models, extracted netlists). The N
mirrors were bare 1:4 mirrors until commit 0443ee7 and are cascoded since. The figures of the bare
mirrors, from commit 37a2eb5, are kept where the text compares the two.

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
| nmir14_x2_sigma (2:8, 160 / 640 µm²) | 0.313 mV | 0.345 mV | 0.91 | met |
| pmir12_x1_sigma (1:2, 80 / 160 µm²) | 0.319 mV | 0.301 mV | 1.06 | met |
| pmir12_x2_sigma (2:4, 160 / 320 µm²) | 0.231 mV | 0.213 mV | 1.09 | met |
| ppair_x2_sigma (160 µm² a side) | 0.253 mV | 0.246 mV | 1.03 | met |
| ppair_x4_sigma (320 µm² a side) | 0.164 mV | 0.174 mV | 0.94 | met |

For a mirror the figure is the ratio error referred to the gate, ln(I_out/(ratio·I_in))/(gm/I),
with gm/I of the input diode measured in the same run by a ±5 % step of the 50 nA input. In the
cascoded N mirrors the gate is the lower devices' gate (inner node a), and the hand value counts
the lower devices alone. For a pair the figure is the differential gate voltage at which the two
drain currents are equal (50 nA tail, drains at 0.2 V). With 30 samples the estimate of σ itself
scatters by about 13 %.

nmir14_x1's 30 samples sit at the window's lower edge (0.341 mV). With 300 samples,
`signoff sim signoff/rx.toml nmir14_x1 --corner tt_0 --samples 300` at 588acb2 gives 0.469 mV,
0.96 of the hand value, and nmir14_x2 gives 0.334 mV, 0.97, so the 30-sample figure is a low draw
and not a fault of the hand value.

## Ratio rows

50 nA in, output at vdd/2, six corners, bound −2.5 % to +2.5 %.

| row | worst | range over the six corners | status |
|---|---|---|---|
| nmir14_x1_ratio | +1.29 % at ff_85 | +0.08 to +1.29 % | met |
| nmir14_x2_ratio | +3.59 % at ff_85 | +0.12 to +3.59 % | missed |
| pmir12_x1_ratio | +0.18 % at tt_85 | +0.14 to +0.18 % | met |
| pmir12_x2_ratio | +0.21 % at tt_85 | +0.16 to +0.21 % | met |

As bare 1:4 mirrors, at 37a2eb5, the N mirrors missed by +16.4 to +37.0 %. Their input diode sat at
0.19 V and their output at 0.6 V, and `sg13_lv_nmos` at L = 20 µm in weak inversion still gains
current with drain voltage. The stacked-diode cascodes now hold each lower output device at its
input's drain voltage. nmir14_x2 still misses at ff_85. Its lower input diode carries 25 nA a unit
and sits at 70 mV (2.3 UT) at ff_85, with the stacked cascode diode above it at 79 mV, so neither is
saturated and the output branch holds its lower devices 8.5 mV higher than the input branch. A
cascode gate biased from its own branch, or a narrower cascode unit, would hold them equal. The row
stands in `signoff/pending`. The same low V_GS of `sg13_lv_nmos` at 85 °C is what limits the OTA's
mirrors (`doc/ota_wr.md`). The P mirrors' input sits at a source-gate voltage near 0.4 V, and the P
device is flatter, so they need no cascode at this point.

## The tiling's own ratio error

Rows `*_ratio_vdseq`, six corners, bound −0.5 % to +0.5 %, from `signoff run signoff/rx.toml` at
commit cd24286. What is left of the ratio error with the output held at the input's voltage belongs
to the layout (unit counts, centroid, dummies, routing). The bound is a fifth of the 2.5 % a mirror
may take.

| row | range over the six corners | status |
|---|---|---|
| nmir14_x1_ratio_vdseq | −0.133 to −0.011 % (cascoded, 588acb2) | met |
| nmir14_x2_ratio_vdseq | −0.130 to −0.011 % (cascoded, 588acb2) | met |
| pmir12_x1_ratio_vdseq | −0.258 to −0.056 % (worst ff_85) | met |
| pmir12_x2_ratio_vdseq | −0.282 to −0.061 % (worst ff_85) | met |

The P mirrors' residue grows at 85 °C and at ff, where junction leakage is largest. At 50 nA a
quarter of a nA of leakage is 0.25 %. This reading is an inference, because the leakage was not
measured in a run of its own. A bench that measures it (the output node's diffusion against the
n-well, at ff_85) belongs to the bias and OTA steps, where currents fall to a few nA.

## Crossings

Every sample cell's bench was run once at each crossing corner of `signoff/crossings.toml`
(architecture, section 9), outside CI, at commit 2b10130, and the cascoded N mirrors again at
588acb2 with the same command:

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
| nmir14_x1 | +0.095 % | +1.138 % | +1.287 % | +0.095 % | +0.106 % | +0.837 % | met |
| nmir14_x2 | +0.141 % | +3.328 % | +3.588 % | +0.141 % | +0.151 % | +2.276 % | missed |
| pmir12_x1 | +0.139 % | +0.083 % | +0.144 % | +0.139 % | +0.175 % | +0.181 % | met |
| pmir12_x2 | +0.161 % | +0.109 % | +0.166 % | +0.161 % | +0.182 % | +0.209 % | met |

Ratio error with equal drain voltages (`err_vdseq_pct`), a row of −0.5 to +0.5 %:

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | −0.011 % | −0.133 % | −0.133 % | −0.011 % | −0.018 % | −0.074 % | met |
| nmir14_x2 | −0.011 % | −0.130 % | −0.130 % | −0.011 % | −0.019 % | −0.072 % | met |
| pmir12_x1 | −0.059 % | −0.258 % | −0.258 % | −0.059 % | −0.150 % | −0.083 % | met |
| pmir12_x2 | −0.067 % | −0.282 % | −0.282 % | −0.067 % | −0.170 % | −0.090 % | met |

σ over 30 samples at the crossing (the windows of the mismatch rows above):

| cell | ss_0 | ff_85_lv | ff_85_capwcs | ss_0_capbcs | sf_0 | fs_85 | status |
|---|---|---|---|---|---|---|---|
| nmir14_x1 | 0.343 mV | 0.294 mV | 0.294 mV | 0.343 mV | 0.343 mV | 0.310 mV | missed |
| nmir14_x2 | 0.313 mV | 0.232 mV | 0.232 mV | 0.313 mV | 0.313 mV | 0.254 mV | missed |
| pmir12_x1 | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.319 mV | 0.320 mV | met |
| pmir12_x2 | 0.231 mV | 0.229 mV | 0.229 mV | 0.231 mV | 0.231 mV | 0.229 mV | met |
| ppair_x2 | 0.253 mV | 0.252 mV | 0.252 mV | 0.253 mV | 0.253 mV | 0.252 mV | met |
| ppair_x4 | 0.164 mV | 0.165 mV | 0.165 mV | 0.164 mV | 0.164 mV | 0.165 mV | met |

Every cell works at every crossing. The cascoded nmir14_x1 meets its ratio rows at every
crossing. nmir14_x2 misses its ratio at ff_85_lv (+3.33 %) and ff_85_capwcs (+3.59 %), as at ff_85
and by the same cause, and meets it at fs_85 (+2.28 %). These misses stand in `signoff/pending` as
`plan:crossing:nmir14_x2_ratio`.

The cascoded N mirrors' σ falls below its window at the 85 °C crossings, by 14 to 26 % against the
tt_0 figure (the bare mirrors fell by 10 to 20 % and stayed inside). The figure divides the ratio
error by gm/I of the lower input diode, which at 85 °C sits near or below 4 UT, so the reading at 85 °C is
not the hand value's case. The σ rows gate only at tt_0, where the hand value holds. The cause was
not studied further, and the misses stand in `signoff/pending` as `plan:crossing:nmir14_sigma`.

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
