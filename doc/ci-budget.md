# Simulation cost for the CI budget

The CI budget of the architecture (section 9) is counted in simulated pulse periods of 28.6 µs. To
turn periods into minutes, `sizing/budget.tcl` needs the cost of one period for each PSP instance
of an extracted netlist. This page gives that cost, measured on the first block, `ota_wr_s1`.

## What is timed

The timed circuit is the transient of the `ota_wr_speed` bench, with the extracted `ota_wr_s1` as a
follower-integrator (out tied to inn) with one 43.2 × 43.2 µm `cap_cmim` load of 2.81 pF, at
I_B = 5 nA with the sinks at I_S = 10 nA, tt, 0 °C and 1.2 V. Its input takes a 2 mV step at
20 µs and then 16 pulses at 35 kHz (25 % duty, 20 mV high) from 400 µs on, so a run simulates
857 µs, or 30 periods. The deck is
`benches/timing/ota_wr_speed_timing.spice`. It leaves out the bench's n fit and its AC point, so
every PSP instance simulated is one of the cell's.

The transient settings are the bench's, a 100 ns step limit (`tran 100n 857u 0 100n`), reltol 1e-4
and ngspice's defaults otherwise. ngspice runs on one thread. Note that ngspice evaluates devices on
two threads unless `num_threads` is set, and the kit's `.spiceinit` does not set it, so the deck
sets it to 1.

The extracted folded `ota_wr_s1` holds 23 PSP instances (every `sg13_lv_nmos` and
`sg13_lv_pmos` line, the 10 dummies included, since they are simulated) and 59 parasitic
capacitors. The wall time is taken around the whole ngspice run, so it includes reading the
models and the operating point, about 0.16 s a run.

## Results

`make ci-budget` makes five runs one after the other and writes them to `sizing/ci_cost.fixture`,
which the CI budget reads (Budgets, section CI cost). The committed fixture was made at a098f15,
the folded cell, with ngspice-45 on a machine with 8 cores (`nproc --all`), an "AMD EPYC" under
KVM as `/proc/cpuinfo` names it. No other process took more than 20 % of a core in samples every
2 s during the runs. The one-minute load average was 3.7 before and 3.3 after, which was left
from jobs that had ended before the runs began.

| run | wall | transient alone | per period per PSP instance |
|---|---|---|---|
| 1 | 2.25 s | 2.10 s | 3.26 ms |
| 2 | 2.07 s | 1.91 s | 3.00 ms |
| 3 | 2.16 s | 2.00 s | 3.13 ms |
| 4 | 2.16 s | 2.00 s | 3.13 ms |
| 5 | 2.21 s | 2.04 s | 3.20 ms |

The budget takes the median, **3.13 ms per simulated period per PSP instance** (3.00 to 3.26 ms).
The cell before it was folded, with 37 PSP instances, gave a median of 3.09 ms at 66305c3, and the
first three runs at 1c59cf5 gave 2.78 to 3.50 ms with the schematic at 2.77 ms. So the cost per
instance has not changed with the circuit, and the wall time of a run falls with the instance
count.

Every run took 8 770 time points, as on the earlier cell, of which 8 571 are the floor set by the
100 ns step limit. The cost is therefore set by the step limit rather than by the circuit's
activity, and a bench with another step limit will cost about in proportion to its number of
time points.

The timed run settles with a time constant of 34.88 µs. `signoff sim signoff/rx.toml ota_wr_speed
--corner tt_0` prints 34.86 µs on the extracted cell at the same commit, which confirms that the
same circuit was timed.

## What it means for the budget

The architecture allows about 17 500 simulated periods in one CI run, which leaves about 0.24
core-seconds per period at the 60-minute limit. At 3.13 ms per period per PSP instance, that fits
a receiver of about

    0.24 s / 3.13 ms = 76 PSP instances

(73 to 79 over the spread of the runs), which is what `budget-ci` prints as `instances_fit`. This
is an estimate, because the cost of ngspice is not exactly linear in the instance count. The matrix
grows with the circuit, and a larger extracted netlist carries more parasitic capacitors per
instance.

The receiver will hold about twice that count. The splitter and the two filters alone hold six
OTA instances (architecture, section 3.3), all drawn as `ota_wr_s1` for now, so those six OTAs
come to 138 instances before the comparator, bias, servo and photoreceptor are counted. At 138
instances a period costs about 0.43 s, so 17 500 periods take about 7 600 core-seconds, 1.8
times the 4 200 core-seconds that the limit leaves. The offset search at one period a step, which
the architecture shortens first, leaves 70.7 minutes against 60 (`budget-ci-search 138 1`), so it
does not close the budget alone either.
