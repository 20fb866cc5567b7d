# Simulation cost for the CI budget

The CI budget of the architecture (section 9) is counted in simulated pulse periods of 28.6 µs. To
turn periods into minutes, `sizing/budget.tcl` needs the cost of one period for each PSP instance
of an extracted netlist. This page gives that cost, measured on the first block, `ota_wr_s1`.

## What is timed

The timed circuit is the transient of the `ota_wr_speed` bench, with the extracted `ota_wr_s1` as a
follower-integrator (out tied to inn) with one 43.2 × 43.2 µm `cap_cmim` load of 2.81 pF, at
I_B = 5 nA, tt, 0 °C and 1.2 V. Its input takes a 2 mV step at 20 µs and then 16 pulses at 35 kHz
(25 % duty, 20 mV high) from 400 µs on, so a run simulates 857 µs, or 30 periods. The deck is
`benches/timing/ota_wr_speed_timing.spice`. It leaves out the bench's n fit and its AC point, so
every PSP instance simulated is one of the cell's.

The transient settings are the bench's, a 100 ns step limit (`tran 100n 857u 0 100n`), reltol 1e-4
and ngspice's defaults otherwise. ngspice runs on one thread. Note that ngspice evaluates devices on
two threads unless `num_threads` is set, and the kit's `.spiceinit` does not set it, so the deck
sets it to 1.

The extracted netlist holds 37 PSP instances (every `sg13_lv_nmos` and `sg13_lv_pmos` line, the 12
dummies included, since they are simulated) and 95 parasitic capacitors. The wall time is taken
with `date` around the whole ngspice run, so it includes reading the models and the operating
point, 0.2 to 0.3 s a run.

## Results

The runs were made with `make ci-budget` at commit 1c59cf5 (ngspice-45), one after the other on an
otherwise idle machine with 8 cores (`nproc`), an "AMD EPYC" under KVM as `/proc/cpuinfo` names it.
The schematic run is `make ci-budget CI_NETLIST=blocks/ota_wr/ota_wr.spice` at the same commit.
From 29f23f9 on, `make ci-budget` makes five such runs and writes them to `sizing/ci_cost.fixture`,
which the CI budget reads (Budgets, section CI cost).

| run | netlist | wall | transient alone | per period per PSP instance |
|---|---|---|---|---|
| 1 | extracted | 3.89 s | 3.57 s | 3.50 ms |
| 2 | extracted | 3.36 s | 3.03 s | 3.03 ms |
| 3 | extracted | 3.09 s | 2.90 s | 2.78 ms |
| for comparison | schematic | 3.07 s | 2.86 s | 2.77 ms |

We take **3.0 ms per simulated period per PSP instance**, the middle of the three runs, with a
spread of 2.8 to 3.5 ms between runs. The schematic run costs the same as the fastest extracted
run, so the 95 capacitors add little at this size.

Every run took 8 770 time points, of which 8 571 are the floor set by the 100 ns step limit. The
cost is therefore set by the step limit rather than by the circuit's activity, and a bench with
another step limit will cost about in proportion to its number of time points.

The timed run settles with a time constant of 33.18 µs, the figure that `ota_wr_speed` prints on
the extracted netlist at tt_0, which confirms that the same circuit was timed.

## What it means for the budget

The architecture allows about 17 500 simulated periods in one CI run, which leaves about 0.24
core-seconds per period at the 60-minute limit. At 3.0 ms per period per PSP instance, that fits a
receiver of about

    0.24 s / 3.0 ms = 80 PSP instances

(69 to 86 over the spread of the runs). This is an estimate, because the cost of ngspice is not
exactly linear in the instance count. The matrix grows with the circuit, and a larger extracted
netlist carries more parasitic capacitors per instance.

The receiver will hold several times that count. The splitter and the two filters alone hold six
OTA instances (architecture, section 3.3), and `ota_wr_s1` and `ota_wr_s2` hold 37 and 41 PSP
instances each, so those six OTAs come to about 230 instances before the comparator, bias, servo and
photoreceptor are counted. At 230 instances a period costs about 0.7 s, so 17 500 periods take
about 12 000 core-seconds, nearly three times the 4 200 core-seconds that the limit leaves. A
shorter offset search, which the architecture shortens first, cannot close this alone, because the
offset rows hold 6 000 of the 17 500 periods and the other 11 500 already take about 7 900
core-seconds.
