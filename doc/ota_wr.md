# ota_wr: folded wide-range OTA

`ota_wr_s1` is the receiver's plain transconductance amplifier: Mead's wide-range OTA with cascode
mirrors (the reference thesis, section 4.4.3 and its figure 4.12) rebuilt as a folded cascode, so
that only P devices mirror signal (architecture, section 3.1, "N-MOS at nano-amps"). It has a
P-input pair without degeneration (D = 1). The phase filter's Gm2 and the second integrator use it
as drawn. Two variants share its folded stage: `ota_wr_wide`, whose inputs drive the pair's
n-wells, for Gm1 and the first integrator, and `ota_wr_plain`, a two-stage cell with an
uncascoded output, for the splitter's two drivers (architecture, section 3.2, The swing window).
They are described after the plain cell.

The earlier cell of step 2 mirrored the pair's currents in stacked-diode N cascode mirrors of `ml`
units. At 85 °C those units conduct nA with no gate voltage, so the mirrors' lower devices left
saturation and the cell kept 32.6 dB and −7.0 mV of systematic offset at ff_85 and 5 nA (study *The
OTA's N devices at 85 °C*). That cell and its degenerated twin are in git history only.

## Circuit

The schematic is `blocks/ota_wr/ota_wr.spice`, written by hand. Every device is one unit of the
library.

| part | devices | unit | notes |
|---|---|---|---|
| input pair | PA, PB | P `ml` 4/20 µm | sources and n-well at the tail node ib |
| N sinks | SA, SB, and their diode NC | N `nl` 0.5/50 µm | carry I_S, fed at ibn |
| N cascodes | CA, CB | N `cn` 8/4 µm | gates on the diode's node ibn |
| P mirror, lower | M1 (diode), M2 | P `ml` 4/20 µm | stacked-diode cascode mirror |
| P mirror, cascodes | M3 (diode), M4 | P `cp` 1/5 µm | small drain on the output |

The tail current comes from outside, from a P mirror output of the bias block into the tail node
ib, so that bias reaches every OTA through P devices only; the sinks' current comes into ibn the
same way. Each pair drain folds into a sink. The cascode over it carries I_S minus the pair's
current up to the P mirror (side A) or to the output (side B), so the output sources I_PB − I_PA
and rises with inp. Every row ends in a dummy at both ends, tied off: 13 devices and 8 dummies,
21 PSP instances.

| port | direction | function |
|---|---|---|
| inp, inn | in | inputs |
| out | out | current output |
| ib | in | the tail node: takes I_B from a P current source |
| ibn | in | sink bias: takes I_S, at least 7.6 nA (the benches use I_S = max(I_B, 10 nA)) |
| vdd, vss | supply | 1.2 V, ground |

The sinks and the cascodes share one gate. With the cascode's W/L 200 times the sink's, weak
inversion puts each sink's drain at

    V_fold = UT ln(200 I_S / I_cascode),

about 6 UT at I_S = 2 I_cascode and 5.6 UT at I_S = 1.33 I_cascode, whatever the sinks' V_GS. A
cascode gate taken from a diode stacked on the sinks' diode would hold the fold node a sink V_GS
up instead (0.15 V at ff_85 and 10 nA from the units fixture's `nl` fit, and more at lower
temperature or higher current), and leave a cascoded output little room near 0.4 V. In moderate inversion the fold node rises above the weak-inversion value, and at
100 nA it reaches 0.33 V at 85 °C (below).

The P mirror's lower devices are `ml` units because at 85 °C a few nA give them a V_SG of about
8 UT, and a stacked-diode mirror holds them at V_SD = V_SG. Its cascodes are the small `cp` unit
(W/L 0.2, a quarter of `ml`'s drain), because the drain junction of the output device conducts
at 85 °C, and its conductance, unlike the channel's, is not divided by the cascode's gain.

With the pair in weak inversion gm = I_B/(2 n UT) and the linear range is 1.2302 n UT, as for the
unfolded cell. The supply current is I_B (ib) + 2 (I_S − I_B/2) (P mirror) + I_S (ibn), that is
3 I_S: 3 I_B when I_S = I_B, against the architecture's 4.5 I_B, and 3 (I_S − I_B) more where the
sinks are set above the tail. The bias block's reference branches are its own.

### The N-MOS rule

Every N device carries at least 20 times its V_GS = 0 current at ff_85 (`tclsh sizing/size.tcl
unit-floor n nl`: 0.380 nA, so 7.60 nA), or is a cascode whose gate is driven.

| device | current | how it meets the rule |
|---|---|---|
| NC (nl diode) | I_S ≥ 10 nA in the benches | 26 times its V_GS = 0 current |
| SA, SB (nl sinks) | I_S | 26 times, at V_DS near 6 UT |
| CA, CB (cn cascodes) | I_S − I_B/2 | driven cascodes: their gate is the diode's node |
| N dummies | none | tied off |

The P devices need no such margin for saturation, but the pair's floor sets the least tail: a P
`ml` unit passes 42.7 pA at V_GS = 0 at ff_85 (`unit-floor p ml`), so each side carries 20 times
that from I_B = 1.71 nA. With I_S ≥ 7.60 nA set apart, 1.71 nA is the least I_B at which every
device keeps its 20 times. The P mirror carries I_S − I_B/2 ≥ 3.8 nA there. No N device of the
cell carries the bias from one block to another: the bias block feeds ib and ibn from P mirror
outputs, so its N devices are its own.

## Layout

`blocks/ota_wr/ota_wr.tcl` draws the cell from five tilings of `tiles::plan`, one for each unit and
well: the P mirror's lower devices (`ota_wr_pml`), its cascodes (`ota_wr_pcas`), the pair in its
own well (`ota_wr_pair`), the N sinks (`ota_wr_nsink`) and the N cascodes (`ota_wr_ncas`). The
sinks' row of five `nl` units (51.46 µm a slot, the gate drawn along x) lies at the bottom and
sets the width. Over it, from the left, lie the P mirror's lower devices, its cascodes, the N
cascodes and the pair, 2 µm apart, so that the pair's n-well at the tail keeps 2 µm from the wells
at vdd. The tilings are joined on Metal4 and Metal5 as before, and the seven ports are
labelled on Metal4.

The cell is 258.45 × 18.81 µm, 4 861 µm², and passes signoff's drc, lvs and pex
(`signoff run signoff/rx.toml --only drc,lvs,pex` at 7474f81). That is 1.9 times the architecture's
share of 2 500 µm² an instance (`plan:area:ota_wr`). An `nl` unit drawn with its gate along y would
take about 2.5 µm a slot and shorten the cell to about 180 µm, the width of the other tilings.

## Benches

| bench | measures |
|---|---|
| `benches/ota_wr_gm.spice` | gm and linear range against the hand values, with n fitted on one pair unit in the same run |
| `benches/ota_wr_dc.spice` | DC gain gm/gout, output range (gain ≥ 60 dB), input range (gm ≥ 90 % of its value at 0.4 V), supply |
| `benches/ota_wr_offset.spice` | input offset without mismatch, and its σ over 30 samples |
| `benches/ota_wr_speed.spice` | follower-integrator with a 2.81 pF `cap_cmim`: time constant, overshoot, DC shift under the pulse train (figures only) |

Each bench feeds the sinks I_S = max(I_B, 10 nA). A range of the DC bench that holds to the end of
its sweep ends there, at 0 V or 1.2 V, and where the gain at 0.4 V is under 60 dB the output range
is not printed, so its rows fail. The rows and the reasons for their bounds are in
`signoff/ota.toml`. Each deck's header holds its hand calculation.

## Results

Unless noted, the figures come from `signoff run signoff/rx.toml --only spec` on the tree of
7474f81, on the extracted netlist, at the six corners and at I_B = 5, 20 and 100 nA.

### Transconductance and linear range

| figure | tt_0 | tt_85 | range over corners and I_B | row |
|---|---|---|---|---|
| gm at 5 nA | 82.8 nS | 62.6 nS | | |
| gm over I_B/(2 n UT) | 0.99 | 0.99 | 0.967 (ss_0, 100 nA) to 0.991 | met |
| linear range at 5 nA | 37.5 mV | 49.1 mV | | |
| linear range over 1.2302 n UT | 1.02 | 1.01 | 1.01 (5 nA) to 1.16 (100 nA) | met |

The fitted n of one pair unit is 1.27 at 5 nA, 1.43 to 1.47 at 20 nA and 2.0 to 2.16 at 100 nA: the
`ml` pair leaves weak inversion above a few nA a side, and gm/I_B falls with it (17 /V at 5 nA,
9.8 /V at 100 nA at tt_0).

### Offset

| figure | value |
|---|---|
| hand σ at 20 nA (bench header) | 1.498 mV: pair 0.348, sinks' threshold 1.191, sinks' width 0.765, sinks' current factor 0.095, P mirror 0.335 |
| `offset-ota-folded tt_0 20n 20n 80 25 80` | 1.528 mV |
| σ, 30 samples, tt_0, extracted | 1.13 mV (0.76 of hand) |
| σ, 300 samples, tt_0, schematic | 1.455 mV (0.97 of hand) |
| systematic, 5 and 20 nA | −0.11 to +0.06 mV |
| systematic, 100 nA | +0.86 mV at ss_0, +0.42 mV at ss_85, under 0.08 mV elsewhere |

The 300-sample figure comes from `signoff sim signoff/rx.toml ota_wr_offset --corner tt_0
--schematic --samples 300` on the tree of 7474f81. The 30 extracted samples are a low draw; they
sit inside the row's window (0.7 to 1.4 times the hand value). The sinks dominate the mismatch.
They carry I_S, twice a pair side's current, and at 20 nA the `nl` unit is in moderate inversion,
where its gm/I (16 /V) is still over half the pair's (29 /V), so each sink's threshold error
counts 1.08 times at the input. Their width adds the second largest term: the kit draws each
device's width with σ = 4 nm whatever its size, which is 0.8 % of an `nl` unit's 0.5 µm but 0.1 %
of an `ml` unit's 4 µm. A first hand value without the width term, 1.285 mV, put 300 samples of
the cell of a098f15 (1.553 mV) at 1.21 times it, and the kit's mismatch library
(`sg13g2_moslv_mod_mismatch.lib`, the `dw` term) showed why. Every narrow device that must match,
in the bias block and the comparator as well, pays this term. With the offset servo in the
receiver this σ is nulled with the other filter OTAs' offsets (architecture, section 3.2).

### Gain and ranges

| figure | 0 °C | 85 °C | bound | row |
|---|---|---|---|---|
| gain, 5 nA | 62.8 to 63.6 dB | 58.4 (tt_85) to 58.9 dB | ≥ 60 dB | missed at 85 °C |
| gain, 20 nA | 68.4 to 70.0 dB | 65.4 to 66.3 dB | ≥ 60 dB | met |
| gain, 100 nA | 67.2 to 68.0 dB | 52.8 to 54.2 dB | ≥ 60 dB | missed at 85 °C |
| output range | from 0.249 to 0.338 V up to 0.774 to 0.944 V | none at 5 and 100 nA | 0.185 to 0.615 V | lower end missed |
| input range | from 0 V up to 0.675 to 0.904 V | from 0 to 0.106 V up to 0.711 to 0.967 V | 0.185 to 0.615 V | met |
| supply, 5 nA | 29.4 to 30.2 nA | | ≤ 37.5 nA | met |
| supply, 20 nA | 58.9 to 60.1 nA | | ≤ 90 nA | met |

The input range's copy takes its tail from a P `ml` mirror output, as the bias block will feed it,
so its upper end counts the headroom of that device above the tail node.

At 5 nA and 85 °C the output's conductance is the P cascode's drain junction and the N cascode
over the sinks: the `cn` cascode's intrinsic gain is about 32 and the `nl` sinks' Early voltage
about 4 V, together about 0.1 nS against a gm of 62 nS. At 100 nA and 85 °C the `nl` sinks are in
moderate inversion (V_GS 0.42 V), so the shared gate holds the fold nodes at 0.33 V and an output
at 0.4 V leaves the N cascode 70 mV. This cell serves tails of a few to a few tens of nA; a tail
above 100 nA takes sinks of `ml` units, which meet the N-MOS rule from 108 nA.

No cascoded output reaches 0.185 V: the fold node sits near 6 UT and the N cascode over it needs
another 4 to 5 UT. The splitter's outputs take the uncascoded variant instead (architecture,
section 3.2, The swing window). The misses stand in `signoff/pending` with these causes.

### Crossings

The three DC benches were run once at every crossing corner of `signoff/crossings.toml`, outside
CI, on the tree of 7474f81:

    for c in sf_0 fs_85 ff_85_lv ff_85_capwcs ss_0_capbcs; do
      for b in ota_wr_dc ota_wr_offset ota_wr_gm; do
        signoff sim signoff/crossings.toml $b --corner $c --samples 0
      done
    done

ss_0 is a corner of the specification. The cell misses where it misses at 85 °C and by the same
causes: the gain at 5 nA is 58.9 dB at ff_85_capwcs, 59.3 dB at ff_85_lv and 59.4 dB at fs_85,
and 53.8 to 54.2 dB at 100 nA. Nothing else misses: the input range is at least 0 to 0.104 V up
to 0.692 V (ff_85_lv, 100 nA), the systematic offset lies within −0.10 to +0.86 mV, and gm and the
linear range keep their ratios (0.967 to 0.991, 1.01 to 1.16). The benches are DC sweeps, so the
passive crossings equal their MOS corner.

### Follower-integrator

`ota_wr_speed` drives a 43.2 × 43.2 µm `cap_cmim` (2.81 pF) from `ota_wr_s1` as a follower. At tt_0
the extracted cell settles with a time constant of 34.4 µs at 5 nA (f0 = 4.62 kHz, 0.97 of the hand
value I_B/(2 n UT)/(2π C)), 10.0 µs at 20 nA (0.96) and 3.00 µs at 100 nA (0.94), with no overshoot
(0.02 % at 100 nA). The unfolded cell overshot by 11 to 29 %. The DC shift under the 20 mV,
25 %-duty pulse train is 4.93 to 4.97 mV against the linear follower's 5 mV. These figures come
from `signoff sim signoff/rx.toml ota_wr_speed --corner tt_0 --at ibias=5n,20n,100n` on the tree
of 7474f81. The same bench, timed, gives the simulation cost in `doc/ci-budget.md`.

## ota_wr_wide: inputs on the wells

Gm1 sees about 1.9·G·P at its inputs, 139 mV at ss_85 (architecture, section 3.2, The swing
window), against `ota_wr_s1`'s linear range of 37 to 87 mV. A diode in series under each input
widened an earlier cell's range but cost one V_SG of input ceiling. `ota_wr_wide` drives the
pair's n-wells instead: each input device sits in a well of its own, which is its input, and both
gates sit at the fold node fa. With the gate fixed, a well moves the channel's barrier by 1 − 1/n
of its swing, so the pair divides its tail as I_B tanh(v/(2 m UT)) with m = n/(n − 1), about 6 to
9 here, and no device stands in series under the inputs. The rest is `ota_wr_s1`'s: nl sinks and
their diode at ibn, cn cascodes, the stacked-diode P mirror of ml and cp units, ports
`inp inn out ib ibn vdd vss`.

| part | devices | unit | notes |
|---|---|---|---|
| input devices | PA, PB | P `ml` 4/20 µm | each in the n-well of its input; gates at fa, sources at ib |
| N sinks, diode, cascodes, P mirror | as `ota_wr_s1` | | |

The gate's node was the subject of three attempts, recorded for the input ceiling's row (0.62 V
at ss_0 and 100 nA):

| gates at | ceiling at ss_0, 100 nA | what else |
|---|---|---|
| ibn, the sinks' diode (0.3 to 0.45 V) | 0.559 V | |
| vss | 0.658 V | the pair leaves saturation at 85 °C: its source falls to within 4 UT of the fold node |
| fa, the fold node (drawn) | 0.608 V | |

With the gate fixed, an input that rises above it deepens the depletion under the channel, so
the well's share 1 − 1/n, and with it gm, falls as the input rises. A lower gate makes that
relative fall slower, which is why vss came highest. The tail's own device is not the limit: the
bench's copy fed from a P `wi` output (W/L 3.2) rather than an `ml` output gave the same ceilings
within 1 mV at five corners and 20 to 100 nA (a run by hand of `benches/ota_wr_wide_dc.spice` on
the netlist extracted at 71af059). The row stays in `signoff/pending` with the best figure.

The N-MOS rule holds as in `ota_wr_s1`: the sinks carry I_S = max(I_B, 10 nA), 26 times an `nl`
unit's V_GS = 0 current at ff_85, and the cascodes are driven. The pair's floor is `ml`'s,
I_B ≥ 1.71 nA. The supply is 3 I_S, as for `ota_wr_s1`.

The layout (`ota_wr_wide`, 23 PSP instances, 5 149 µm²) takes `ota_wr_s1`'s tilings, with the
pair split into two one-device tilings `ota_wr_wpa` and `ota_wr_wpb`, each a row D PA D in the
well of its input.

### Its rows

Its gain falls as 1/m with its gm, so the plain cell's 60 dB does not apply. Gm1's output pf_out
and the first integrator's lp_mid follow vp, which a background move takes by up to 150 mV at
85 °C (G = 1). A follower's output lags its input by the move over the gain, and each lag reaches
the decision point, which the design holds to 3 mV of offset. Leaving 0.5 mV of the move, a sixth
of that, asks for A ≥ 150/0.5 = 300, 49.5 dB. The output range is where that gain holds, and the
range asked, 0.266 to 0.637 V, is pf_out's swing from vref − 0.2 V (a background rise at ff_85)
to vref + 0.14 V (Gm1's share of an amp-4 pulse) with vref in the window DR-29 left for cascoded
splitter outputs, 0.466 to 0.497 V. With the splitter on `ota_wr_plain` that window is wider, and
the budget's re-run (repair 5b-2) places vref; the rows stay as written until it does.

### Its results

From `signoff run signoff/rx.toml` at 919a0ff, on the extracted netlist, six corners, I_B = 10,
20 and 50 nA (the input range also at 100 nA):

| figure | value | bound | row |
|---|---|---|---|
| gm over I_B/(2 m UT), m fitted in the run | 0.982 to 0.991 | 0.8 to 1.25 | met |
| linear range over 1.2302 m UT | 1.018 to 1.127 | 0.8 to 1.25 | met |
| linear range at 85 °C | 238.8 mV (ss_85, 10 nA) to 316.7 mV (ff_85, 50 nA) | ≥ 140 mV | met |
| linear range at ss_85 | 238.8, 258.7, 299.5 mV at 10, 20, 50 nA | | |
| gain at 0.4 V | 50.2 dB (ss_85, 10 nA) to 54.8 dB | ≥ 49.5 dB | met |
| output range, lower end | 0.250 to 0.253 V at 0 °C and 10 nA; 0.266 to 0.303 V at 0 °C, 20 and 50 nA; 0.345 to 0.394 V at 85 °C | ≤ 0.266 V | missed at 14 of 18 points |
| output range, upper end | 0.776 to 0.920 V | ≥ 0.637 V | met |
| input range, lower end | 0 V | ≤ 0.185 V | met |
| input range, upper end | 0.608 V at ss_0 and 100 nA; 0.568 to 0.660 V over all | ≥ 0.62 V | missed at 14 of 24 points |
| supply | 29.4 nA at 10 nA to 298.2 nA at 100 nA | ≤ 3 I_S | met |
| systematic offset | −0.25 to +0.42 mV | ±1 mV | met |
| offset σ, 30 samples, tt_0, 20 nA | 7.49 mV (0.95 of the hand value 7.88 mV) | 0.7 to 1.4 of hand | met |

The well's m fitted in the run is 7.0 at 10 nA and 8.9 at 50 nA at tt_0, 6.3 and 7.5 at tt_85,
so gm is 29.7 nS at 10 nA and tt_0, a sixth of `ota_wr_s1`'s: the budget pays for the linear
range in current or capacitance. The sizing command `linear-range-well` takes m = n/(n − 1) from
the gate's n in the unit fixture (m = 5.9 at tt_0, 4.8 at tt_85) and gives 169.8 and 181.2 mV,
0.80 and 0.74 of the simulated 211.9 and 243.9 mV at 10 nA: the gate-swept n reads the well's
coupling low, which errs on the safe side (tested in `weakinv-linear-range-well-simulated`).

The lower end of the output range misses for `ota_wr_s1`'s reason: a cascoded output needs its N
cascode saturated over a fold node near 6 UT, and at 85 °C the drain junctions' conductance takes
the gain under 49.5 dB sooner. It matters only against the row's vref window; a vref of 0.6 V
would put pf_out's lowest point at 0.4 V, above every figure, but would lift the inputs toward
the ceiling, which misses in the other direction. The budget's re-run weighs the two.

### Its crossings

`ota_wr_wide_dc`, `ota_wr_wide_gm` and `ota_wr_wide_offset` at sf_0, fs_85, ff_85_lv, ff_85_capwcs
and ss_0_capbcs (`signoff sim signoff/crossings.toml BENCH --corner C --samples 0`, outside CI, at
71af059, whose wide cell 919a0ff keeps): the cell misses only the two rows it misses at the
corners, by the same causes (output range's lower end 0.252 to 0.391 V, input ceiling 0.568 to
0.608 V at 100 nA). The gain holds 50.5 dB or more, the linear range 208.1 mV or more (ss_0_capbcs,
10 nA), gm's ratio 0.984 to 0.990, the systematic offset −0.25 to +0.60 mV.

## ota_wr_plain: uncascoded output

The splitter's two drivers must swing vp down to vref − 0.216 V and vn up to vref + 0.216 V at
85 °C (architecture, section 3.2), which a cascoded output does not reach near 0.4 V (DR-29).
`ota_wr_plain` adds a second stage to the folded stage: the folded stage, inputs exchanged because
the second stage inverts, drives its cascode's output o1, and a P common-source device M5 over an
N sink K makes the output. The sink K is mirrored from the diode KD, which a third bias port `io`
feeds with I_O. C_c from the output to the cascode's source fb (Ahuja's compensation) keeps the
right-half-plane zero away.

| part | devices | unit | notes |
|---|---|---|---|
| input pair | PA, PB | P `cp` 1/5 µm | n-well at ib; PA's gate is inn, PB's inp |
| N sinks, diode, cascodes | SA, SB, NC, CA, CB | `nl`, `cn` | as `ota_wr_s1`; CB's drain is o1 |
| P mirror and its cascodes | M1, M2, M3, M4 | P `cp` | one row with M5 |
| output device | M5 | P `cp` | gate o1 |
| output sink and its diode | K, KD | N `nl` | gate io |
| C_c | one `cap_cmim`, 14.16 × 14.16 µm | | 303 fF, out to fb |

| port | function |
|---|---|
| inp, inn, out | inputs, output |
| ib, ibn | the tail I_B and the sinks' I_S, as `ota_wr_s1` |
| io | the output sink's I_O, into the diode KD |
| vdd, vss | supply |

The benches bias it with I_S = 2 I_B and I_O = 8 I_B, so its supply is 3 I_S + 2 I_O = 22 I_B,
110 nA at 5 nA. Every N device meets the N-MOS rule by current: the sinks and their diode at
I_S ≥ 10 nA, K and KD at I_O ≥ 40 nA (105 times an `nl` unit's V_GS = 0 current at ff_85); the
cascodes are driven. The pair of `cp` units has the same floor as `ml` (42.5 pA at ff_85).

Two choices were forced by the phase margin into 1 pF at I_B = 10 nA, each measured on the
extracted cell:

| first stage | C_c | margin at ss_0 | at ss_0_capbcs (C 10 % low) | run |
|---|---|---|---|---|
| pair and mirror of `ml` units | 152 fF | 42.2 degrees | | `signoff run` at d8fd65c |
| pair and mirror of `cp` units | 152 fF | 47.6 degrees | 41.9 degrees | `signoff run` and crossing at 71af059 |
| pair and mirror of `cp` units (drawn) | 303 fF | 78.0 degrees | 74.9 degrees | `signoff run` and crossing at 919a0ff |

With `ml` units the gates of the pair and the mirror, 80 µm² each, put poles near the unity-gain
frequency. On the netlist of 71af059, run by hand, a wider M5 made it worse (its gate capacitance
lands on o1), and I_O = 12 I_B gave back 6 degrees. The `cp` pair and mirror raise the offset's σ
from 3.18 to 5.11 mV by hand (`offset-ota-folded-units tt_0 5n 10n cp 5 nl 25 cp 5`), which a
splitter driver, whose offset moves only its own output's level, can spend. The larger C_c halves
the unity-gain frequency at a given I_B: the splitter's bandwidth is bought with I_B in step 7.

The layout (`ota_wr_plain`, 22 PSP instances and one `cap_cmim`, 9 221 µm²) has four tilings
and the capacitor's: the P row `ota_wr_plain_p` (M1 to M5 between two dummies), the pair
`ota_wr_plain_pair`, the sinks `ota_wr_plain_nsink` (seven `nl` slots with K and KD) and the
cascodes `ota_wr_plain_ncas`. The capacitor, one cap_cmim of twice a unit's area rather than two
units, matches nothing and so needs no dummy ring; it is the tallest tiling and sets the cell's
height. The area is 3.7 times the share (`plan:area:ota_wr`).

### Its rows

The splitter's drivers are capacitive stages −C1/C2 whose gain error is (1 + C1/C2)/A: 60 dB
keeps it under 0.2 % for G = 1. The gain is asked at 0.45 V and as an output range: the follower
levels where the open-loop gain at 1 Hz falls to 60 dB, found by halving, must lie past 0.184 and
0.716 V (vref from 0.40 to 0.50 V, ± 0.216 V), at 1.08 and 1.2 V. The phase margin is asked as a
follower, the worst feedback factor, into 0.3 and 1 pF.

### Its results

From `signoff run signoff/rx.toml` at 919a0ff, extracted, six corners, I_B = 5 and 10 nA:

| figure | value | bound | row |
|---|---|---|---|
| gain at 1 Hz, 0.45 V | 85.9 dB (ff_85, 5 nA) to 97.5 dB | ≥ 60 dB | met |
| output range at 1.2 V | 0.037 V (ss_0) to 0.118 V (ff_85, 5 nA) up to 1.118 V (ff_85, 10 nA) to 1.161 V | ≤ 0.184 V, ≥ 0.716 V | met |
| output range at 1.08 V | 0.038 V to 0.126 V (ff_85, 10 nA) up to 0.998 V (ff_85, 10 nA) to 1.040 V | ≤ 0.184 V, ≥ 0.716 V | met |
| output range at 85 °C, 1.2 V | 0.065 to 0.125 V up to 1.118 to 1.146 V | | |
| phase margin, 0.3 and 1 pF | 78.0 degrees (ss_0, 10 nA, 1 pF) to 86.3 degrees | ≥ 45 degrees | met |
| unity-gain frequency over gm1/(2π C_c) | 0.984 to 1.011 | 0.75 to 1.25 | met |
| unity-gain frequency, 1 pF | about 45 kHz at 5 nA, 85 kHz at 10 nA (tt_0) | | |
| supply less 1.05 (3 I_S + 2 I_O) | −12.1 to −4.4 nA (110 and 220 nA drawn) | ≤ 0 | met |
| systematic offset as a follower at 0.45 V | −0.25 to −0.15 mV | ±1 mV | met |
| offset σ, 30 samples, tt_0, 5 nA | 4.73 mV (0.93 of the hand value 5.11 mV) | 0.7 to 1.4 of hand | met |

So with the plain cell the splitter alone leaves vref a window from 0.126 + 0.216 = 0.342 V to
0.998 − 0.216 = 0.782 V even at ff_85 and 1.08 V, against DR-29's 30 mV.

### Its crossings

`ota_wr_plain_ac` and `ota_wr_plain_dc` at the five crossing corners (as above, at 919a0ff) meet
every row: the margin is 74.9 degrees or more (ss_0_capbcs, 10 nA, 1 pF), the output range 0.126 V
to 0.998 V or wider (ff_85_lv and ff_85_capwcs at 1.08 V), fu's ratio 0.898 to 1.123, the offset
−0.24 to −0.16 mV. With C_c of one 152 fF unit the same crossing ss_0_capbcs had missed at 41.9
degrees, which is why the capacitor doubled.
