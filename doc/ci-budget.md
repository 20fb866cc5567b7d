# Simulation cost for the CI budget

The CI budget of the architecture (section 9) is counted in simulated pulse periods of 28.6 µs. To
turn periods into minutes, `sizing/budget.tcl` needs the cost of one period for each PSP instance
of an extracted netlist. That cost depends on the kind of bench: where the comparator toggles at
35 kHz its edges set the time step, and elsewhere the step limit does (study *Step limit of the
benches*). This page gives the cost of each kind, measured at its own step limit and reltol.

## What is timed

`make ci-budget` extracts `ota_wr_s1` and `buffer_s1` and runs `sizing/fit/ci_cost.tcl`, which
times one deck for each kind of `benches/step_limits.spice`, five times, one run after the
other:

| kind | deck | circuit | PSP instances | periods a run | step limit, reltol |
|---|---|---|---|---|---|
| ota | `benches/timing/ota_wr_speed_timing.spice` | the `ota_wr_speed` bench's transient: one `ota_wr_s1` follower-integrator on 2.81 pF at I_B = 5 nA, I_S = 10 nA | 21 | 30 | 2 µs, 1e-3 |
| pulse | `benches/study_step_detect.spice` | the receiver's stand-in, 16 amp-4 pulses, OUT toggling | 93 | 19.5 | 5 µs, 1e-4 |
| leak | `benches/study_step_leak.spice` | the stand-in, 16 leak pulses, OUT quiet | 93 | 19.5 | 5 µs, 1e-3 |
| offset | `benches/study_step_offset.spice` | the stand-in, 12 search steps of 5 periods, OUT rising once in a passing step | 93 | 60 | 5 µs, 1e-3 |
| sawtooth | `benches/study_step_sawtooth.spice` | the stand-in, one 200 Hz sawtooth period under amp-4 pulses | 93 | 178.5 | 5 µs, 1e-4 |

The stand-in is `rx_stand_in` of `benches/study_step_rx.spice`: the receptor, four extracted
`ota_wr_s1` and the extracted `buffer_s1`. The generator counts the PSP instances of each deck
from the deck and the files it includes, each subcircuit instance expanded and the dummies
counted, since they are simulated. All corners are tt_0, and ngspice runs on one thread. Note
that ngspice evaluates devices on two threads unless `num_threads` is set, and the kit's
`.spiceinit` does not set it, so every deck sets it to 1.

The wall time is taken around the whole ngspice run, so it includes reading the models and the
operating point, as a CI run pays them: about 0.16 s for the OTA deck and 0.46 s for the
stand-in. The offset search pays a reset and an operating point at each of its 12 steps, so its
wall time is 3.4 times its transient time.

## Results

`make ci-budget` at 337dcf3 (ngspice-45, 8 cores, "AMD EPYC" under KVM) wrote
`sizing/ci_cost.fixture`. Other sessions' jobs ran on the machine: the one-minute load average,
sampled every 10 s, was 1.9 at the start and between 1.5 and 7.6 during the runs.

| kind | wall a run | per period per PSP instance, median | five runs |
|---|---|---|---|
| ota | 0.33 s | **0.52 ms** | 0.51 to 0.53 ms |
| pulse | 3.93 s | **2.17 ms** | 2.10 to 2.21 ms |
| leak | 0.92 s | **0.51 ms** | 0.50 to 0.51 ms |
| offset | 6.53 s | **1.17 ms** | 1.15 to 1.20 ms |
| sawtooth | 39.0 s | **2.35 ms** | 2.25 to 2.53 ms |

Three earlier runs were not kept. Two, on the tree of 1e99c79 with documents uncommitted and at
1856a3d, wrote figures that a sub-second run's rounded wall time put off by more than the
reader's 1e-3; their medians were 0.53 to 0.55 ms (ota), 2.05 to 2.23 ms (pulse), 0.50 to
0.51 ms (leak), 1.17 ms (offset) and 2.32 to 2.55 ms (sawtooth). The third, at 337dcf3 with the
load between 7 and 19, gave 0.63, 2.56, 0.83, 1.31 and 2.58 ms, so a loaded machine makes a
period up to 1.6 times dearer.

The OTA deck at 100 ns cost 3.13 ms a period and PSP instance at a098f15, so its 2 µs limit and
reltol 1e-3 make it six times cheaper. The stand-in decks whose comparator toggles cost four to
four and a half times the OTA deck a period and instance, because their edges, not the limit,
set the time points, as DR-27 found. The quiet stand-in decks cost about what the OTA deck
costs.

## What it means for the budget

The budget (Budgets, section CI cost) weighs every line of the architecture's table by the cost
of its kind. At the six OTAs' 126 instances, the only part of rx_top counted today, one CI run
takes 57.1 minutes on 2 cores against the specification's 60, and at most 137 instances fit with
the offset search at 5 periods a step (`tclsh sizing/size.tcl budget-ci 126` at 15e9f21). The bias
block (30 instances) and the photoreceptor (10) take rx_top to 166 before the comparator and the
servo, and the comparator stand-in alone holds 29. The search at 1 period a step lets 168
instances fit.
