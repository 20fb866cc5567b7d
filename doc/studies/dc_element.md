# The first gain stage's DC element

The first gain stage, gainamp(−G), holds its output at vref with a DC element across its feedback
capacitor C2. How fast must that element be, and how much of the bg_move row's background ramp does
the stage then pass to vn? The swing budget used to take k = 0.969, the fraction of a ramp linear
in vph that a 1 Hz high-pass passes (study *Splitter swing under a background move*, section Run).
Architecture, section 3.2 (The swing window), allows the element to be faster at 85 °C, and asks
for k from a simulation of the element. This study gives k, the stage's corner and its level at
rest at the six corners, for G = 1 and 2, before the stage is drawn in step 7.

## The circuit

The stage is the extracted `ota_wr_plain` with its + input at vref = 0.4 V (the design file's
value), I_B = 10 nA into `ib`, I_S = 2 I_B into `ibn` and I_O = 8 I_B into `io`, each an ideal
source from VDD. C1 runs from vph to the summing node inn and C2 from inn to out, each made of kit
`cap_cmim` units of 10 × 10 µm: C2 is two units (303 fF, as the choice has it) and C1 is 2 G units.

The chosen element is two `cp` P units (1/5 µm) in series across C2, with their sources and their
shared n-well joined at a middle node, and each gate at its own drain (element 1 of the deck):

| device | drain and gate | source and n-well |
|---|---|---|
| Xa | inn | mid |
| Xb | out | mid |

Near zero bias each unit carries its V_GS = 0 current i0 in either direction, so the pair's
conductance is i0/(2 UT) and the corner is fc = i0/(2 UT · 2π C2). With the `cp` unit's i0 from
the unit fixture this gives 1.0 Hz at tt_0, 0.18 Hz at ss_0, 6.3 Hz at ff_0, 87 Hz at tt_85, 23 Hz
at ss_85 and 349 Hz at ff_85. The element is symmetric and mildly expansive: a unit whose drain is
above its source conducts as a V_GS = 0 device with its well forward-biased against its source,
and its current doubles for about every 0.1 V across the pair (a DC sweep at tt_0 gave 0.17, 0.35
and 0.69 pA at 0.1, 0.2 and 0.3 V).

vph is an ideal source. It follows the log of a background current that ramps linearly from 30 nA
to 3 µA in 10 ms (the bg_move row), so it moves by the fixture's dv_bg (117.6 to 150.9 mV), and
half of the move is done after 0.9 ms. On the way back the move is loaded at the end instead. For
a linear element of time constant τ ≫ T this gives k ≈ 1 − 0.793·T/τ on the rise and
1 − 0.207·T/τ on the fall, 0.950 and 0.987 at 1 Hz (0.969 for a move linear in time).

## Runs

Everything below ran in ngspice-45 with the kit's `cornerMOSlv.lib` and `cap_typ`, on one thread,
after `make layout` and `signoff run signoff/rx.toml --only drc,lvs,pex` had written the extracted
`ota_wr_plain` and the P leaf units. The deck is `benches/study_dc_element.spice` and the generator
`sizing/fit/dc_element.tcl`, with PDK_ROOT=/opt/pdk:

| run | command | commit |
|---|---|---|
| fixture, 24 runs | `tclsh sizing/fit/dc_element.tcl` | dd9209a |
| pulse train, element 1 | `tclsh sizing/fit/dc_element.tcl -train 20m -corners C -ramps 10m build/dce_train/C.fixture` for each corner C | dd9209a |
| other elements | `tclsh sizing/fit/dc_element.tcl -element E -train 20m -corners C -gains 1 -ramps 10m build/dce_var/eE-C.fixture`, E = 2 to 5, C = tt_0, ss_0, ff_85 | dd9209a |
| step limit, ramps | `tclsh sizing/fit/dc_element.tcl -tmax T -corners tt_0 -gains 1 -ramps "10m 1m" F` and the same at ff_85 with `-gains 2`, T = 100n, 1u, 10u, 100u | 410608a |
| step limit, train | the deck of the train run at tt_0 (G = 1) and ff_85 (G = 2) with `tmax_train` set to 50n, 200n, 500n and 1u | 410608a |
| well leakage | the deck of the fixture run at tt_0 and tt_85 (G = 1) with `iwell` set to 10 fA and 1 pA | dd9209a |
| element alone, DC sweep | a scratch deck, not committed: elements 1 to 5 between 0.4 V and a source swept from 0.1 to 0.7 V, six corners | before 4543dc4 |
| gate current into inn | a scratch copy of the deck with a 0 V source between inn and the OTA's input, operating point at tt_0 and tt_85, element 1 | before 4543dc4 |

The generator's reader fails on a run of another element where a figure leaves its bounds (most
of them do), so the figures of the other elements are read from their logs in
`build/fit_dc_element/`.

## Results

### Corner and level at rest

The corner is where |v(out)/v(vph)| falls 3 dB under its largest value, taken in an AC sweep
around the operating point. It hardly depends on G.

| corner | fc (G = 1) | fc hand | out − vref at rest | gain at G = 1 |
|---|---|---|---|---|
| tt_0 | 0.76 Hz | 1.0 Hz | −92.3 mV | 0.979 |
| ss_0 | 0.31 Hz | 0.18 Hz | −236.4 mV | 0.978 |
| ff_0 | 6.1 Hz | 6.3 Hz | −22.4 mV | 0.979 |
| tt_85 | 86.6 Hz | 87 Hz | −0.95 mV | 0.977 |
| ss_85 | 24.9 Hz | 23 Hz | −1.59 mV | 0.978 |
| ff_85 | 334 Hz | 349 Hz | −0.25 mV | 0.973 |

The level at rest is the main weakness of the element. The OTA's input device takes about
0.16 pA of gate current into inn at both temperatures, and only the element can carry it away at
DC. At 0 °C the element's conductance is near 2 pS, so out rests 92 mV below vref at tt_0 and
236 mV below it at ss_0, where the element works far from zero bias (which is also why the
corners there differ from the hand values). At 85 °C the element is a hundred times stronger and
the level is within 2 mV of vref. The swing budget does not count this level yet.

### The fraction passed

k is out's move at the ramp's end over G times vph's move. The peak is out's largest move from the
ramp's start to 10 ms after its end, over the same. Both include the stage's gain error of about
2 %. At 0 °C the element is slow and the two agree on the rise. At 85 °C the element passes the
early, steep part of the log-shaped rise and has let most of it go by the ramp's end, so the peak
comes early in the ramp and k at the end understates the excursion by up to a factor of 20. On the
fall the OTA at 10 nA lags the steep end of the ramp, and the peak comes just after its end. The
swing budget therefore takes the peaks.

10 ms ramp, from `sizing/dc_element.fixture`:

| corner | G | k rise | peak rise | k fall | peak fall | left after the 1 ms hold (rise / fall) |
|---|---|---|---|---|---|---|
| tt_0 | 1 | 0.936 | 0.936 | 0.955 | 0.963 | 0.930 / 0.954 |
| tt_0 | 2 | 0.934 | 0.934 | 0.947 | 0.960 | 0.929 / 0.948 |
| ss_0 | 1 | 0.964 | 0.964 | 0.959 | 0.969 | 0.962 / 0.964 |
| ss_0 | 2 | 0.968 | 0.968 | 0.691 | 0.691 | 0.967 / 0.691 |
| ff_0 | 1 | 0.731 | 0.738 | 0.903 | 0.910 | 0.705 / 0.881 |
| ff_0 | 2 | 0.752 | 0.755 | 0.900 | 0.910 | 0.728 / 0.878 |
| tt_85 | 1 | 0.055 | 0.360 | 0.529 | 0.535 | 0.033 / 0.326 |
| tt_85 | 2 | 0.056 | 0.368 | 0.533 | 0.542 | 0.033 / 0.342 |
| ss_85 | 1 | 0.324 | 0.527 | 0.746 | 0.754 | 0.279 / 0.652 |
| ss_85 | 2 | 0.325 | 0.524 | 0.740 | 0.752 | 0.281 / 0.633 |
| ff_85 | 1 | 0.010 | 0.208 | 0.302 | 0.306 | 0.001 / 0.038 |
| ff_85 | 2 | 0.010 | 0.212 | 0.306 | 0.311 | 0.001 / 0.041 |

At tt_0 the hand value for a linear element at the measured 0.76 Hz is 0.962 times the gain of
0.979, that is 0.942, against 0.936 simulated. After the hold, out decays with a time constant of
118 to 182 ms at tt_0, 26 to 33 ms at ff_0, 1.9 to 2.0 ms at tt_85 and 0.43 to 0.47 ms at ff_85.

At ss_0 and G = 2 the fall takes out from its rest level 237 mV below vref down to the OTA's
floor near 0 V, so the fall clips at 0.691 on both ramps. This is the rest level of the previous
section at work, not the element.

The 1 ms ramp of the fixture passes more of the rise at every corner (0.974 against 0.936 at tt_0,
0.503 against 0.212 at ff_85 and G = 2), because the element has less time. It does not give a
smaller k, as the task expected: a shorter ramp can only pass more through a DC element. Only k
at the ramp's end on the fall is smaller at 0 °C (0.912 against 0.955 at tt_0), because the OTA
lags the steep end of the ramp, and the peak just after it is again larger.

### An amp-4 pulse train

With the background held, amp-4 pulses of the fixture's P4 at 3 µA (57 to 74 mV at vph) run for
20 ms at 35 kHz. The table gives out's mean over the first and the last pulse period, and its
highest and lowest value in the last one, all from out at rest.

| corner | G | first mean | last mean | last top | last low |
|---|---|---|---|---|---|
| tt_0 | 1 | 14.0 mV | 14.5 mV | 69.7 mV | −19.3 mV |
| tt_0 | 2 | 27.2 mV | 27.1 mV | 104.5 mV | −22.8 mV |
| ss_0 | 1 | 13.9 mV | 15.0 mV | 69.7 mV | −17.3 mV |
| ss_0 | 2 | 27.1 mV | 28.4 mV | 105.4 mV | −19.5 mV |
| ff_0 | 1 | 14.0 mV | 7.8 mV | 62.8 mV | −26.0 mV |
| ff_0 | 2 | 27.2 mV | 13.8 mV | 91.2 mV | −35.9 mV |
| tt_85 | 1 | 17.8 mV | 0.6 mV | 67.6 mV | −44.9 mV |
| tt_85 | 2 | 33.8 mV | −0.3 mV | 88.4 mV | −64.3 mV |
| ss_85 | 1 | 17.9 mV | 2.9 mV | 69.9 mV | −42.8 mV |
| ss_85 | 2 | 34.0 mV | 1.6 mV | 90.4 mV | −62.5 mV |
| ff_85 | 1 | 17.2 mV | 0.0 mV | 66.7 mV | −45.2 mV |
| ff_85 | 2 | 32.9 mV | −0.5 mV | 88.0 mV | −64.0 mV |

At 85 °C the train has settled within 20 ms and its mean is back within 3 mV of rest, so the
element does not rectify the train into a shift of vn. It does re-centre it: between pulses out
sits 43 to 64 mV below rest, while the swing budget's pulse model starts every train from rest and
puts vn's lowest point at rest. At 0 °C the element's time constant is ten times the run, so the
train has not settled. A linear element would have taken the mean from 14.0 to about 12.5 mV at
tt_0, and the run ends at 14.5 mV, about 2 mV above it, which is also the run's numerical spread
(section Step limit). The settled shift at 0 °C is not known from these runs.

The top and low include the stage's own response. At I_B = 10 nA the stage's closed-loop time
constant is about 4 µs, so out reaches only about 85 % of a pulse in its 7 µs. Each vph edge
couples through C1 and C2 to out before the OTA answers: out first steps 19 mV the wrong way and
then overshoots the pulse's end by about as much. The splitter's I_B is step 7's choice.

### The other elements

G = 1, 10 ms ramp, from the logs of the runs above:

| element | fc at tt_0, ss_0, ff_85 | out − vref at rest, tt_0 / ss_0 / ff_85 | gain at G = 1 | what goes wrong |
|---|---|---|---|---|
| 1: `cp`, gates at own drains, well at mid | 0.76 Hz, 0.31 Hz, 334 Hz | −92 / −236 / −0.25 mV | 0.973 to 0.979 | the level at rest at 0 °C |
| 2: `ml` (4/20), the same connection | 0.90 Hz, 0.28 Hz, 244 Hz | −78 / −205 / −0.3 mV | 0.755 to 0.786 | its 80 µm² gates add a capacitance across C2 and take 22 % of the gain |
| 3: `cp`, gates at the joined sources | 0.07 Hz at tt_0; the operating point fails at ss_0 (gain 8.9, out 0.2 V above vref); 342 Hz at ff_85 | −122 mV at tt_0 | about 1 | the element saturates at its V_GS = 0 current, below the gate current at 0 °C: out runs away after the rise (k 1.69) and in the train (+184 mV) |
| 4: `cp` as 1, wells at VDD | 1.26 Hz at tt_0, 4.3 Hz at ss_0 | −33 / −56 / −400 mV | 0.39 at ff_85 | its drains' junctions to the wells at VDD leak pA at 85 °C and put out on the floor; at 0 °C out runs away after the rise (k 1.53) |
| 5: `wi` (16/5), as 1 | 11.3 Hz, 2.3 Hz, 3 294 Hz | −6 / −16 / +0.1 mV | 0.78 to 0.79 | 22 % of the gain, and a corner of 3.3 kHz at ff_85, where a 7 µs pulse droops by 14 % |

Element 1 is taken: it alone keeps the gain within 3 % of G at every corner, runs near 1 Hz at
tt_0 and at 25 to 334 Hz at 85 °C, conducts symmetrically with no rectified shift at 85 °C, and
its wells sit at the middle node, so no junction of the element is reverse-biased by more than its
own voltage. Its level at rest at 0 °C is the price, and element 5 shows the other side of it: a
unit strong enough to carry the gate current at 0 °C is far too fast at 85 °C.

### Well leakage

The kit has no model of an n-well's junction to the substrate, so the shared well at mid leaks
nothing in these runs. An ideal source from mid to ground stands in for it: 10 fA at tt_0 moves
the level at rest by +2.3 mV and k by less than 0.001, and 1 pA at tt_85 moves the level by
+3.0 mV and the peak of the rise from 0.360 to 0.364.

## Step limit

Each figure of the ramps was compared with a 100 ns run of the same deck at tt_0 (G = 1) and ff_85
(G = 2), on both ramps, with a resolution of 0.001 for k, peak and hold and 5 % for the decay's
time constant:

| step limit | largest difference from 100 ns | time for both ramps, one corner |
|---|---|---|
| 1 µs | 0.0006 (k_rise and hold_rise, tt_0, 10 ms), τ 2.8 % (ff_85) | 28 s |
| 10 µs | 0.0011 (k_fall, 1 ms, tt_0 and ff_85) | 15.5 s |
| 100 µs | 0.0011 (the same) | 15.2 s |

With the 10 ms ramp alone 100 µs would do, but the fixture also holds the 1 ms ramp, whose steep
end needs 1 µs. The generator runs at 1 µs.

The train was compared the same way, and no limit matches. Over 50 ns, 100 ns, 200 ns, 500 ns and
1 µs, the mean of the last period at tt_0 reads 16.6, 14.5, 16.6, 16.4 and 15.9 mV and its top
71.7, 69.7, 71.7, 71.5 and 71.3 mV, while at ff_85 every figure from 50 to 500 ns stays within
0.2 mV of the 100 ns run. A slow drift over 700 pulses collects the integration error of every step, so the train's
last-period figures at 0 °C are good to about 2 mV. The deck runs the train at 100 ns.

## What the stand-in leaves out

- The element is not drawn. Its tiling, dummies, the well at mid and the well's own capacitance
  and leakage to the substrate are step 7's, and the leakage only as the sensitivity above.
- vph is ideal: the photoreceptor's own lag, and the 0.5 pF at PH, are left out (the study
  *Background move at the photoreceptor* found no lag in a 10 ms ramp).
- No mismatch, no crossing corners, one vref (0.4 V) and one I_B (10 nA). The gate current that
  sets the level at rest moves with vref and with the OTA's input devices.
- The load on out is the stage's own. Gm2 and the second gainamp, which read vn, are not there.
- The swing budget takes the peaks, but not the level at rest (down to −237 mV at ss_0), the
  re-centred train at 85 °C (vn down to 64 mV below rest between pulses at G = 2) or the log
  shape's slope: its lag rows still take the move over the ramp as a constant slope, while the
  log-shaped rise starts 21.5 times steeper.
