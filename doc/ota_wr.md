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
