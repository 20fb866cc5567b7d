# Step limit of the benches

Until this study every transient bench ran with a 100 ns step limit (`tran 100n TSTOP 0 100n`).
In the timing run of the OTA 8 571 of its 8 770 time points were that floor, so the cost the CI
budget measured was the limit's, not the circuit's (architecture, section 9, The step limit sets
the cost). This study runs a stand-in of each kind of bench in the receiver's CI table at larger
limits, and at reltol 1e-3, and compares every figure with a 100 ns run at reltol 1e-4 of the
same deck, at tt_0 on extracted cells. Each kind takes the largest limit at which every figure
stays within its resolution:

| figure | resolution |
|---|---|
| an edge time at OUT, a time constant or a rise time | 0.1 µs |
| a trip, a peak of d or another voltage | 0.1 mV |
| an edge count, a cycle count, missed pulses | unchanged |

Every limit below the chosen one must hold too. reltol 1e-3 is taken where every case of the kind
also holds with it at the chosen limit. An AC point needs no step limit and is left out.

## The stand-ins

rx_top is not built, so the receiver's benches do not exist. The decks stand in for them with
extracted drawn cells. They share one subcircuit, `rx_stand_in` in
`benches/study_step_rx.spice`, which holds 93 PSP instances:

| part | stand-in | PSP instances |
|---|---|---|
| photoreceptor | the architecture's N-MOS log receptor, W/L = 20/1 µm, gate at 0.55 V (a kit device line), so that PH sits near 0.45 V at 30 nA | 1 |
| phase filter | one extracted `ota_wr_s1` follower-integrator on a 43.2 × 43.2 µm `cap_cmim` at I_B = 100 nA (τ about 3 µs) | 21 |
| lowpass | two such follower-integrators in cascade at 5 nA (τ about 35 µs each) | 42 |
| comparator | an open-loop extracted `ota_wr_s1` at 100 nA comparing lp with pf + 8 mV (a source), into the extracted `buffer_s1` | 29 |

The photodiode is the locked stimulus's current source and 0.5 pF at PH, and OUT drives the
stimulus's 1 pF. A light pulse takes PH down, pf follows within a few µs and lp hardly moves, so
d = lp − pf rises by about 25 mV on each amp-4 pulse at 30 nA and falls to about −9 mV between
pulses. OUT rises 6.3 to 9.2 µs after each leading edge and falls before the next one, so the
stand-in toggles at 35 kHz into 1 pF.

`buffer_s1` is two inverters in series, each an N `cn` and a P `cp` unit, drawn by
`blocks/buffer/buffer.tcl` from an N and a P tiling of `tiles::plan`, joined by metal4
verticals (528 µm², 8 PSP instances with the dummies). It passes signoff's drc, lvs and pex and
our dummy check (`signoff run signoff/rx.toml --only drc,lvs,pex` and `make check-layout` at
e9e75ea). Its N devices are switches, so the 20-times rule does not apply to them. The trip of
8 mV, about the architecture's V+, was chosen in trial runs outside the repository with the
buffer's schematic: at 5 mV OUT stayed high from the first pulse to 210 µs, while lp caught up
with pf's drop, and at 8 mV every one of the 16 cycles is good.

| kind | deck | stimulus | figures judged |
|---|---|---|---|
| ota | `benches/timing/ota_wr_speed_timing.spice` | the `ota_wr_speed` bench's transient on one `ota_wr_s1` at I_B = 5, 20 and 100 nA | tau_us, rise_tau_us, offset_mv, dc_shift_mv, overshoot_mv |
| pulse | `benches/study_step_detect.spice` | 16 pulses of amp 4 at ibg = 30 nA after background alone, 19.5 periods | every edge at OUT after t_start, their count, cycles_ok by the locked good-cycle rule |
| leak | `benches/study_step_leak.spice` | 16 pulses of leak_frac · amp_full · ibg at 30 nA | edges at OUT, their count, d's highest value |
| offset | `benches/study_step_offset.spice` | 12 bisection steps of 5 periods each: background alone, then one pulse of amp · ibg, amp from 0 to 8 | pulse_mv (PH's drop under the smallest pulse that makes OUT rise), trip_mv (PH's drop when OUT crosses vdd/2 in that step) |
| sawtooth | `benches/study_step_sawtooth.spice` | the 200 Hz sawtooth from 30 to 60 nA with pulses of amp · saw_hi · ibg, amp 4, over one sawtooth period after t_start (175 pulses, 178.5 periods) | edges at OUT, their count, pulses_missed by the good-cycle rule |

Each deck reads its kind's limit and reltol from `benches/step_limits.spice`. The edges and the
cycles are found by `sizing/fit/step_limit.tcl` from the OUT waveform that the deck writes,
each crossing of vdd/2 interpolated between the two time points around it, and the cycle rule is
the locked stimulus's, with the trailing edge taken where it starts (tests in
`tests/step_limit.test`).

## What the stand-ins leave out

- The gain stage, the splitter, the phase filter's Gm2 and C_pf (pf is a plain follower), the
  servo and the bias block, whose currents are ideal sources.
- The comparator's hysteresis and trip mirrors: its trip is an ideal 8 mV source, and its output
  edge comes from a slow open-loop OTA, 6.3 to 9.2 µs after the leading edge. The receiver's
  comparator will be faster and regenerative, so its edges may need more time points.
- The receptor's layout (a kit device line) and the routing between the blocks.
- rx_top's size: 93 instances against at least 126 in the six OTAs alone.
- One corner (tt_0), one background (30 nA) and no mismatch; the detect row's amp 1 and the
  sawtooth row's amp 1, at which the stand-in does not toggle reliably (d's peak of about 11 mV
  at amp 1 is too close to the 8 mV trip for the slow comparator), so both run at amp 4.
- The idle bench's forced start, the bg_move ramp and the hysteresis search on the comparator
  alone, which have no deck of their own. The CI budget counts them as the kind closest to them.

## Runs

All runs were made on one ngspice thread, one after the other, at 9ea3638:

```sh
make layout
signoff extract signoff/rx.toml ota_wr_s1 buffer_s1
tclsh sizing/fit/step_limit.tcl      # runs in build/step_limit/KIND/CASE/LIMIT_RELTOL
```

It wrote `sizing/step_limit.fixture`, which holds every run and the choice, and
`benches/step_limits.spice`. Other sessions' jobs ran on the machine (load average 4.4 before,
6.8 after), so the transient times below are noisy; the time points are not.

## Results

The worst deviation of each run from the 100 ns run at reltol 1e-4 of the same case. For the OTA
the worst of its three tail currents is given. A count never changed.

| kind | limit | points, 1e-4 | transient s, 1e-4 | worst, 1e-4 | points, 1e-3 | worst, 1e-3 |
|---|---|---|---|---|---|---|
| ota (5 nA) | 100 ns | 8 770 | 1.92 | reference | 8 770 | 0.002 µs |
| ota | 500 ns | 2 004 to 2 091 | 0.46 | 0.006 µs, 0.003 mV | 1 983 | 0.006 µs |
| ota | 1 µs | 1 178 to 1 319 | 0.26 | 0.024 µs, 0.007 mV | 1 163 to 1 173 | 0.025 µs |
| ota | 2 µs | 777 to 915 | 0.19 | 0.070 µs, 0.009 mV | 752 to 772 | 0.070 µs |
| ota | 5 µs | 600 to 754 | 0.16 | **0.112 µs** (20 nA) | 533 to 590 | **0.219 µs** |
| pulse | 100 ns | 6 663 | 7.32 | reference | 5 945 | 0.019 µs |
| pulse | 500 ns | 2 844 | 3.43 | 0.012 µs | 1 589 | **0.263 µs** |
| pulse | 1 µs | 2 481 | 3.35 | 0.040 µs | 1 120 | **0.507 µs** |
| pulse | 5 µs | 2 307 | 3.17 | 0.057 µs | 855 | **0.973 µs** |
| leak | 100 ns | 5 764 | 4.82 | reference | 5 764 | 0 |
| leak | 1 µs | 864 | 0.71 | 0.007 mV | 864 | 0.007 mV |
| leak | 5 µs | 496 | 0.43 | 0.036 mV | 496 | 0.036 mV |
| offset | 100 ns | 17 694 | 15.21 | reference | 17 694 | 0 |
| offset | 1 µs | 2 859 | 2.97 | 0.018 mV | 2 859 | 0.018 mV |
| offset | 5 µs | 1 488 | 2.01 | 0.011 mV | 1 488 | 0.011 mV |
| sawtooth | 100 ns | 63 632 | 70.4 | reference | 54 948 | 0.022 µs |
| sawtooth | 500 ns | 29 036 | 37.5 | 0.014 µs | 16 033 | **0.285 µs** |
| sawtooth | 1 µs | 25 750 | 33.4 | 0.045 µs | 11 521 | **0.557 µs** |
| sawtooth | 5 µs | 25 416 | 36.7 | 0.065 µs | 9 275 | **1.293 µs** |

The fixture holds the 200 ns and 2 µs runs of every kind as well. The 100 ns references are:
τ = 34.44, 10.05 and 3.00 µs at 5, 20 and 100 nA; 32 edges and 16 good cycles for the pulse
train; no edge and d at most 1.80 mV for the leak count; a trip pulse of 22.13 mV at PH; 346 edges
and 3 missed pulses of 175 for the sawtooth.

Where the comparator toggles, its edges set the step. Above 1 µs the pulse train's points fall
only from 2 481 to 2 307 and the sawtooth's from 25 750 to 25 416, and the transient time falls
about twofold at any limit from 500 ns up, as DR-27 found on its own stand-in. Where it does not
toggle, the gain carries: the leak count takes 11.6 times fewer points at 5 µs and the offset
search 11.9 times. reltol 1e-3 halves the toggling decks' points again but moves their edges by
0.26 µs and more from 500 ns up, so it is taken only where the comparator is quiet.

In the offset search each step costs a reset and an operating point as well as its transient, so
its wall time falls less than its points (Simulation cost for the CI budget). Note that the
trip_mv figure, PH's drop when OUT crosses vdd/2, is −0.64 mV here: at the smallest pulse that
makes OUT rise, the slow comparator crosses after the pulse has ended and PH has recovered. Any
comparator slows down near its threshold, so the receiver's offset bench, which defines the trip
that way, will see the same unless the search's last step lies well above the threshold.

## Choice

| kind | step limit | reltol | points against 100 ns | worst figure at the choice |
|---|---|---|---|---|
| ota | 2 µs | 1e-3 | 8 770 → 752 to 772 (11.4 to 11.7 times fewer) | τ 0.070 µs off at 100 nA |
| pulse | 5 µs | 1e-4 | 6 663 → 2 307 (2.9) | an edge 0.057 µs off |
| leak | 5 µs | 1e-3 | 5 764 → 496 (11.6) | d's peak 0.036 mV off |
| offset | 5 µs | 1e-3 | 17 694 → 1 488 (11.9) | trip_mv 0.011 mV off |
| sawtooth | 5 µs | 1e-4 | 63 632 → 25 416 (2.5) | an edge 0.065 µs off |

5 µs is the largest limit tried, because above 1 µs a toggling deck's points hardly fall. The
limits are in `benches/step_limits.spice`, which the benches include. The one bench of the
signoff configuration with a transient, `ota_wr_speed`, now runs at the OTA's 2 µs and reltol
1e-3. `signoff sim signoff/rx.toml ota_wr_speed --corner C --at ibias=5n,20n,100n` at tt_0,
ff_85 and ss_0, on the bench of 79a43c2 and on the moved bench of 1e99c79, moved τ by at most
0.071 µs (tt_0, 100 nA), the rise time by at most 0.056 µs and offset_mv and dc_shift_mv by at
most 0.013 mV. At ss_0 and 100 nA the bench stops before its transient in both runs, because
the n fit's sweep of the pair unit's source does not reach 1.05 times I_B/2 (`meas dc
v_source_high` out of interval).

The choice is the stand-ins'. When rx_top and its benches exist, each bench must repeat this
comparison on rx_top at its kind's limit before the limit counts for it
(`plan:study:step_limit_rx` in `signoff/pending`).
