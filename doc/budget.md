# Budgets

## CI cost

One run of `.ci/run` must end within the specification's limit of 60 minutes on 2 cores. The
architecture (section 9, Sign-off) gives 25 minutes of that to installs, layout and checks, and
counts the rest in simulated pulse periods of 28.6 µs: about 17 500 periods for the rx rows, the
stretch rows and the faults. `sizing/budget/ci.tcl` keeps that table as code and turns every line
into minutes on the 2 cores:

    minutes = periods × seconds per period per PSP instance × instances / 2 / 60

A line that simulates only part of the receiver counts its share of the instances. The
hysteresis_width line runs the comparator alone, which holds about a twentieth of rx_top, so its
600 periods count as 30. The AC rows simulate no periods and are left out.

| command | prints |
|---|---|
| `budget-ci INSTANCES` | every line's minutes (`NAME_min`), the periods, the simulation's minutes, the fixed 25 minutes, the total, the limit, the margin, the largest line (`largest_NAME_min`) and `instances_fit`, the largest count that fits |
| `budget-ci-check INSTANCES` | the same, but fails with the total, the largest line and the count that fits when the total is above 60 minutes |
| `budget-ci-search INSTANCES PERIODS_A_STEP` | the same with the offset search shortened to PERIODS_A_STEP periods a step (5 in the architecture) |
| `budget-ci-otas` | the PSP instances of `ota_wr_s1` and `ota_wr_s2`, counted in their netlist, and of the receiver's six OTAs |

For example:

    tclsh sizing/size.tcl budget-ci 230     # ... total_min = 174.987, margin_min = -114.987, instances_fit = 53

### The measured cost

The cost of a period comes from `sizing/ci_cost.fixture`. Its generator, `sizing/fit/ci_cost.tcl`,
runs the timing deck of Simulation cost for the CI budget (section What is timed) five times on the
extracted `ota_wr_s1`, which holds 37 PSP instances, and divides each run's wall time by the 30
simulated periods and the 37 instances. It is rewritten with

    make ci-budget      # extracts ota_wr_s1, runs ngspice five times in build/ci-budget/runN

The committed fixture was made with `make ci-budget` at 29f23f9 (ngspice-45, 8 cores), while
other jobs ran on the same machine, with a load average of 2.0:

| run | wall | per period per PSP instance |
|---|---|---|
| 1 | 5.58 s | 5.03 ms |
| 2 | 3.38 s | 3.05 ms |
| 3 | 4.97 s | 4.48 ms |
| 4 | 6.09 s | 5.49 ms |
| 5 | 3.55 s | 3.20 ms |

The budget takes the median, **4.48 ms per simulated period per PSP instance**. The two fastest
runs agree with the 3.0 ms that Simulation cost for the CI budget (section Results) measured on an
idle machine, and the others were slowed by the other jobs. The median is therefore high for an
idle CI machine, but the conclusion below holds at 3.0 ms too, where about 80 instances fit
(Simulation cost for the CI budget, section What it means for the budget).

### The instance count of rx_top

rx_top is not built, so its instance count is an argument. Its six OTA instances (architecture,
section 3.3) give a lower bound. An OTA with D = 1 is drawn as `ota_wr_s1` (37 PSP instances) and
one with degeneration as `ota_wr_s2` (41), as `budget-ci-otas` counts them in
`blocks/ota_wr/ota_wr.spice`. Gm1 of the phase filter and the lowpass's first integrator are
degenerated. The gainamp's OTA has no D in the architecture and is taken as `ota_wr_s1`, so the six
OTAs hold 4 × 37 + 2 × 41 = 230 instances. The bias, the photoreceptor, the comparator, the servo
and the gainamps' feedback elements are not counted, because they have no netlist yet. They can
only add to 230.

### Result

At 230 instances, from `tclsh sizing/size.tcl budget-ci 230` at 265c5f1:

| line | periods | minutes on 2 cores |
|---|---|---|
| offset (10 steps × 5 periods) | 6 000 | 51.5 |
| bg_move | 4 620 | 39.6 |
| sawtooth | 2 148 | 18.4 |
| detect | 720 | 6.2 |
| idle, straddle fault, detect_mismatch | 600 each | 5.1 each |
| detect_wide, detect_supply_range | 480 each | 4.1 each |
| leak, unity-ratio fault | 360 each | 3.1 each |
| supply, dc_shift | 240 each | 2.1 each |
| hysteresis_width | 30 | 0.3 |
| simulation | 17 478 | 150.0 |
| total with the fixed 25 minutes | | 175.0 |

The budget does not close. The total of 175.0 minutes is 115.0 minutes over the limit, and the
largest lines are the offset search and bg_move. At most 53 instances fit, which gives 59.6 minutes
(`budget-ci 53`), while 54 give 60.2 minutes.

The lever the architecture names is a shorter offset search, with fewer periods a step, and never
a dropped row. Even at 1 period a step the search still takes 10.3 minutes, and the total is 133.8
minutes, with 73 instances that fit (`budget-ci-search 230 1` at 265c5f1). The rows other than the
offset search already take 98.5 minutes at 230 instances, nearly three times the 35 minutes left.
The search alone therefore cannot close the budget, and rx_top needs fewer instances or a cheaper
simulated period as well. Note that the timed run's cost is set by its 100 ns step limit
(Simulation cost for the CI budget, section Results), so a bench's step limit moves its cost about
in proportion.

The fixed 25 minutes are the architecture's share. Today's `make test`, which draws every cell,
runs the checks and one whole sign-off run, took 187 s in `.ci/run` at 3b87999, with another
clone's tests on the same machine.
