# Budgets

The budget is the part of the sizing code that holds the receiver's figures against the limits
of its blocks, from simulated figures only. Its parts live in `sizing/budget/`, which
`sizing/size.tcl` does not source as modules. Each part is registered with the front end by a
small module of its own in `sizing/`.

## Swings

Every signal node must stay inside the input range of each OTA that reads it, and an OTA that
reads a node differentially must see less than its linear range. `sizing/budget/swings.tcl`
(namespace `budget::swings`) checks both at the six corners, with vref and the splitter gain G
as arguments. The module `sizing/budget_swings.tcl` sources it and registers the command:

    tclsh sizing/size.tcl budget-swings 0.4 1

It prints the least margin of each node, with the corner, case, side and reader that set it, and
`closes = 1` only when every margin is positive. `budget::swings::rows VREF G` returns every row
as `{budget item corner figure bound margin unit source}`, in mV, with a positive margin where
the row is met.

### Readers

The readers follow the blocks of architecture section 3.3. An OTA-C integrator and the phase
filter's Gm1 are followers, so each also reads its own output at its minus input.

| reader | plus input | minus input | asked D | cell read against |
|---|---|---|---|---|
| Gm1 (phase filter) | vp | pf_out | about 1.2 G | `ota_wr_s2` |
| Gm2 (phase filter) | vn | C_pf's other plate, which follows vn | 1 | `ota_wr_s1` |
| first integrator | vp | lp_mid | about 0.6 G | `ota_wr_s1` |
| second integrator | lp_mid | lp_out | 1 | `ota_wr_s1` |

Here lp_mid is the node between the two integrators. No cell of D = 1.2 is drawn, so Gm1 is
read against the degenerated cell, whose D is about 2.2. Its linear range is therefore larger
than Gm1 will have, and its input range is the lower one. The comparator's inputs are pf_out and
lp_out. The comparator is not drawn, so these nodes are held only against the OTAs above.

Each OTA's bounds are the least favourable over the three bias currents of its rows (5, 20 and
100 nA), because no instance's bias is chosen yet. A bound with no value at some bias makes the
budget fail, not pass.

### Cases

All swings are referred to vref and scale with G. The background moves vn up and every other
node down, and the pulses ride on that shift.

| case | shift at vph | pulses |
|---|---|---|
| `pulse` | none | amp 4 on 3 µA |
| `saw_30n`, `saw_1500n` | sawtooth's top below its period mean, ibg 30 nA and 1.5 µA | amp 4 on the top (60 nA, 3 µA) |
| `bg_rise` | k·ΔV_bg, 30 nA to 3 µA | amp 4 on 3 µA |
| `bg_fall` | −k·ΔV_bg, 3 µA to 30 nA | amp 1, the larger of 30 nA and 3 µA |

k = 0.969 is the fraction of a 10 ms ramp that a 1 Hz high-pass passes (study *Splitter swing
under a background move*, section Run). For vn and vp these cases are the architecture's rule of
section 3.1. The amp-1 pulses of the fall matter only for pf_out, which they raise further.

The nodes behind the splitter come from the filters' transfer functions, driven by a train of 16
vp steps of −G·P from rest. pf_out is α·vp + (1 − α)·L(vp) with α = −(r − 1)/(r + 1) for
Gm2/Gm1 = r, lp_mid is L(vp) and lp_out L(L(vp)), with L a first-order lowpass at f0. Because the
design has not fixed f0 (5 to 8 kHz) or r (20 to 30), every combination is taken and the worst
kept. For example, at r = 20 pf_out rises by 0.905·G·P at a leading edge, and Gm1 sees
(1 − α)·G·P = 1.905·G·P across its inputs. A ramp adds the filters' lag, slope/(2π f0), to each
difference. The ramp of a background move is 10 ms, and the sawtooth falls in 0.5 ms.

### Fixtures

| fixture | contents | command |
|---|---|---|
| `sizing/photorec.fixture` | vph at 30 nA, 60 nA, 1.5 µA and 3 µA, ΔV_bg, pulse heights, sawtooth drops | `tclsh sizing/fit/photorec.tcl` |
| `sizing/ota_ranges.fixture` | icmr_lo, icmr_hi and linear range of both cells at every corner and bias | `signoff run signoff/rx.toml --only spec`, then `tclsh sizing/fit/ota_ranges.tcl` |

The photoreceptor deck `sizing/fit/photorec.spice` is the N-MOS log receptor of architecture
section 3.1, W/L = 20/1 µm, with its drain at 1.2 V, its source at PH with 0.5 pF, and its gate
at 1.0 V, the bias below VDD that the study *Background move at the photoreceptor* used. The
pulses and the sawtooth are those of the locked stimulus. Its figures agree with that study
within 0.2 mV. The range fixture reads the OTA rows' input ranges from the spec run's
`values.csv` and the linear range in mV from the `ota_wr_gm` logs of the same run.

| figure | tt_0 | tt_85 |
|---|---|---|
| vph at 30 nA / 3 µA | 0.8559 / 0.7378 V | 0.9493 / 0.7990 V |
| ΔV_bg | 118.13 mV | 150.36 mV |
| amp-1 pulse at 30 nA / 3 µA | 17.11 / 21.28 mV | 21.71 / 27.25 mV |
| amp-4 pulse at 30 nA / 3 µA | 39.83 / 54.66 mV | 50.57 / 70.07 mV |
| `ota_wr_s1` input range, 5 to 100 nA | 0.0678 to 0.1684 V up to 0.8466 to 0.9494 V | 0.0594 to 0.1344 V up to 0.9133 to 1.0349 V |
| `ota_wr_s1` linear range, 20 nA | 34.94 mV | 45.67 mV |
| `ota_wr_s2` input range, 5 to 100 nA | 0.0482 to 0.1127 V up to 0.5184 to 0.7191 V | 0.0554 to 0.0979 V up to 0.6796 to 0.9407 V |
| `ota_wr_s2` linear range, 20 nA | 75.01 mV | 100.33 mV |

### Result at vref = 0.4 V and G = 1

The spec run was made at commit 3b87999 and the fixtures and the budget at 06c0605 (no circuit
changed between them), with `tclsh sizing/size.tcl budget-swings 0.4 1`. The budget does not
close.

| node | least margin | corner | case, side | reader and bound |
|---|---|---|---|---|
| vn | +29.3 mV | ff_0 | `saw_1500n`, linear | Gm2, `ota_wr_s1` linear range at 5 nA |
| vp | −82.6 mV | ss_0 | `bg_fall`, ceiling | Gm1, `ota_wr_s2` icmr_hi 0.431 V at 100 nA |
| pf_out | −102.4 mV | ss_0 | `bg_fall`, ceiling | Gm1, `ota_wr_s2` icmr_hi 0.431 V at 100 nA |
| lp_mid | +20.2 mV | ff_0 | `saw_1500n`, linear | second integrator, `ota_wr_s1` linear range at 5 nA |
| lp_out | +91.8 mV | ss_0 | `bg_rise`, floor | second integrator, `ota_wr_s1` icmr_lo at 100 nA |

Two further groups of rows miss, behind the least margins above:

| row | figure | bound | margin | corner |
|---|---|---|---|---|
| Gm1 linear range, vp − pf_out | 139.1 mV | 100.1 mV (`ota_wr_s2`, 20 nA) | −39.0 mV | ss_85 |
| first integrator linear range, vp − lp_mid | 71.9 mV | 45.5 mV (`ota_wr_s1`, 5 nA) | −26.3 mV | ss_85 |

Both are set by the amp-4 pulse on 3 µA (70.3 mV at ss_85) and the sawtooth's fall. The input
ranges of vn, lp_mid and lp_out hold at every corner, and vn's ceiling is met by 232.4 mV, so
the P-input ceiling of `ota_wr_s1` is not what limits G.

### What would close it

The ceiling of `ota_wr_s2` at ss_0 and 100 nA misses by 102.4 mV. Of the levers that
architecture section 3.1 names, vref cannot close it alone, because the floor of vp at ss_85
(first integrator, `ota_wr_s1` icmr_lo 0.142 V at 100 nA) leaves only 42.7 mV. G is already 1.
A DC element that is fast for a large excursion would remove the k·ΔV_bg term, but the amp-4
pulse alone still puts pf_out 51.2 mV above vref at ss_0, 20.3 mV above that ceiling. So the
lever is the OTA's input range: a Gm1 instance with a higher ceiling (the D of about 1.2 that
the architecture asks, or a tail of `wi` units), or a lower bias for Gm1 (the ceiling of
`ota_wr_s2` at ss_0 is 0.530 V at 20 nA and 0.614 V at 5 nA).

The linear ranges need degeneration where the architecture places it. Gm1 must take 139 mV and
the first integrator 72 mV at ss_85, while `ota_wr_s1` gives 45.5 mV and `ota_wr_s2` 100.1 mV
there. The D each needs works against the input range, because every degeneration diode lowers
the ceiling by one V_SG. The choice belongs to the sizing of D per instance.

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

The committed fixture was made with `make ci-budget` at 66305c3 (ngspice-45, 8 cores), with
the runs one after the other and no other simulation on the machine:

| run | wall | per period per PSP instance |
|---|---|---|
| 1 | 3.34 s | 3.01 ms |
| 2 | 3.43 s | 3.09 ms |
| 3 | 3.30 s | 2.97 ms |
| 4 | 3.58 s | 3.22 ms |
| 5 | 3.70 s | 3.33 ms |

The budget takes the median, **3.09 ms per simulated period per PSP instance**, which agrees with
the 3.0 ms of Simulation cost for the CI budget (section Results). An earlier fixture, made at
29f23f9 while other jobs ran on the machine, gave a median of 4.48 ms (3.05 to 5.49 ms), so a
loaded machine can make a period up to 1.8 times dearer.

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

At 230 instances, from `tclsh sizing/size.tcl budget-ci 230` with the fixture of 66305c3:

| line | periods | minutes on 2 cores |
|---|---|---|
| offset (10 steps × 5 periods) | 6 000 | 35.5 |
| bg_move | 4 620 | 27.3 |
| sawtooth | 2 148 | 12.7 |
| detect | 720 | 4.3 |
| idle, straddle fault, detect_mismatch | 600 each | 3.6 each |
| detect_wide, detect_supply_range | 480 each | 2.8 each |
| leak, unity-ratio fault | 360 each | 2.1 each |
| supply, dc_shift | 240 each | 1.4 each |
| hysteresis_width | 30 | 0.2 |
| simulation | 17 478 | 103.4 |
| total with the fixed 25 minutes | | 128.4 |

The budget does not close. The total of 128.4 minutes is 68.4 minutes over the limit, and the
largest lines are the offset search and bg_move. At most 77 instances fit (`budget-ci 77`).

The lever the architecture names is a shorter offset search, with fewer periods a step, and never
a dropped row. Even at 1 period a step the search still takes 7.1 minutes, and the total is 100.0
minutes, with 107 instances that fit (`budget-ci-search 230 1`). The rows other than the offset
search already take 67.9 minutes at 230 instances, nearly twice the 35 minutes left. The search
alone therefore cannot close the budget, and rx_top needs fewer instances or a cheaper simulated
period as well. Note that the timed run's cost is set by its 100 ns step limit (Simulation cost
for the CI budget, section Results), so a bench's step limit moves its cost about in proportion.

The fixed 25 minutes are the architecture's share. Today's `make test`, which draws every cell,
runs the checks and one whole sign-off run, took 130 s in `.ci/run` on a clean clone at 3b87999.

## Offset

Row 3 of the specification bounds the decision offset, referred to vph, by |mean| + 3σ ≤ 5 mV at
tt_0 and tt_85, and the design aims at 3 mV (architecture, section 3.2, Hysteresis width).
`sizing/budget/offset.tcl` (namespace `budget::offset`) sums the offsets of every instance that
reaches the decision point d = pf_out − lp_out, twice: without the offset servo, and with it. The
module `sizing/budget_offset.tcl` registers two commands:

    tclsh sizing/size.tcl budget-offset A_CMP_PAIR_UM2 A_TRIP_UNIT_UM2 RISE_OUT RISE_DIODE A_SERVO_UM2
    tclsh sizing/size.tcl budget-offset-check

The comparator is not drawn, so its input pair (area a side, P-MOS) and its rising trip mirror
(unit area and the unit counts of output and diode) are arguments, as is the servo's input pair.
`budget::offset::rows` returns the rows `{offset {OPTION BOUND} CORNER figure bound margin mV
source}`, with OPTION `none` or `servo` and BOUND `spec` (5 mV) or `target` (3 mV).

### Instances and their gains

Each instance's offset is taken at its input and carried to d with its DC gain. Everything up to
vp is common to both paths and cancels at d (architecture, section 3).

| instance | cell read | gain to d | source of the gain |
|---|---|---|---|
| Gm1 | `ota_wr_s2` | +1 | a follower, so pf_out sits at vref plus its offset (architecture, section 3.1, table) |
| Gm2 | `ota_wr_s1` | 0 | it drives C_pf's other plate, and C_pf blocks its DC (architecture, section 3: vn's DC does not reach pf_out) |
| first integrator | `ota_wr_s1` | −1 | followers in cascade, so lp_out carries both offsets (section 3.1, table) |
| second integrator | `ota_wr_s1` | −1 | as above |
| comparator pair | argument | +1 | it compares d itself |
| rising trip mirror | argument | +1 | in weak inversion its threshold error moves the rising trip one for one |
| servo pair | argument | +1 | the servo nulls mean(d) to its own offset, in place of the four filter instances (sections 3.2 and 3.3) |

The cells are those the swing budget reads. Only the rising trip mirror enters row 3, because
row 3 measures the rising trip. The falling mirror enters the falling trip (section Hysteresis).
d is referred to vph by G·|α|, the fraction of a vph step that reaches d at a pulse's edge
(architecture, section 3.2), with G = 1 and α from `phase::alpha` at Gm2/Gm1 = 20, the smaller
|α| of 20 and 30: G·|α| = 0.905.

Each cell's σ is `weakinv::offset_ota` with every mirror at weak-inversion weight, n of the P `wi`
unit at the corner from `sizing/units.fixture`, D = 1 + n where the cell has degeneration
diodes, and the device areas read from the cells' netlist (160 µm² a side for the pair, the
diodes and each mirror's lower devices). That gives 0.708 mV for `ota_wr_s1` and 1.514 mV for
`ota_wr_s2` at tt_0 (1.543 mV at tt_85). The pairs and mirrors use the pair A_VT, 3.11 mV·µm for
P-MOS and 5.52 mV·µm for N-MOS.

The mean comes from the systematic offsets of the drawn OTA, Gm1's less the two integrators'.
No instance's bias is chosen yet, so each instance may sit at any of the rows' three biases
(5, 20 and 100 nA), and the largest |mean| over every choice is kept. With the servo, the filters'
systematic offsets are nulled as well. The servo and the comparator are not drawn, so their own
systematic offsets are not in the mean.

### Fixture

| fixture | contents | command |
|---|---|---|
| `sizing/ota_offsets.fixture` | `ota_wr_s1_offset` and `ota_wr_s2_offset` at every corner and bias, and `ota_wr_s1_offset_sigma` and `ota_wr_s2_offset_sigma` (30 samples, tt_0) | `signoff run signoff/rx.toml --only spec`, then `tclsh sizing/fit/ota_offsets.tcl` |

The generator reads the rows from the spec run's `values.csv`, on the extracted cells. The
reader fails on a missing file, a first line that does not name the generator, a garbled line,
a line given twice, a corner or bias missing and a missing σ row.

### Result

The spec run was made at 02db857, and the fixture and the budget at 7d7d1ec (no circuit changed
between them). The comparator is taken with two P `wi` units a side (160 µm², as the comparators
of the trips study), the rising trip mirror of the architecture's plan (5:4 of single `ml` units,
80 µm² each) and a servo pair of 320 µm² a side:

    tclsh sizing/size.tcl budget-offset 160 80 5 4 320

| term, mV at d | tt_0 | tt_85 |
|---|---|---|
| Gm1 (`ota_wr_s2`) | 1.514 | 1.543 |
| Gm2 | 0 | 0 |
| each integrator (`ota_wr_s1`) | 0.708 | 0.708 |
| comparator pair | 0.246 | 0.246 |
| rising trip mirror | 0.293 | 0.293 |
| servo pair | 0.174 | 0.174 |

| option | corner | σ at d | mean at d | \|mean\| + 3σ at vph | margin to 5 mV | margin to 3 mV |
|---|---|---|---|---|---|---|
| without the servo | tt_0 | 1.856 mV | +0.204 mV | 6.38 mV | −1.38 mV | −3.38 mV |
| without the servo | tt_85 | 1.879 mV | −7.577 mV | 14.61 mV | −9.61 mV | −11.61 mV |
| with the servo | tt_0, tt_85 | 0.420 mV | 0 | 1.39 mV | +3.61 mV | +1.61 mV |

Without the servo the budget does not close at either corner. Gm1, read against the degenerated
cell, is the largest term. At tt_0 the filters' matched area would have to grow 5.95 times (every
device 952 µm² instead of 160 µm²) to reach 3 mV. At tt_85 no area reaches it, because the mean
alone is 8.37 mV at vph. That mean is Gm1 at 5 nA (−7.59 mV) with both integrators at 100 nA;
with all three at one bias the systematic offsets largely cancel (−0.51 mV at 5 nA, −0.16 mV at
20 nA, from the same fixture), so the choice of bias per instance is part of the lever.

With the servo the budget closes at both corners with 1.39 mV. Any servo pair above 14.4 µm² a
side reaches 3 mV, because the comparator's terms leave 0.82 mV of σ at d for it. So the servo's
mismatch does not set its area. Its own systematic offset, which no run gives yet, may. With the
alternative trip mirror of section Hysteresis (4:3 of 320 µm² units) the figure is 1.14 mV.

The mean at the other corners, from the same command: −0.61 mV (ff_0), +13.59 mV (ff_85),
−0.15 mV (ss_0) and −3.87 mV (ss_85) at d. Row 3 is not measured there.

### Check against the 30-seed runs

`budget-offset-check` compares each cell's computed σ with the 30-seed figure of the fixture and
fails outside 0.7 to 1.4, the band of the mismatch rows, so a factor of 2 either way fails:

| cell | computed | simulated, 30 samples, extracted | simulated / computed |
|---|---|---|---|
| `ota_wr_s1` | 0.708 mV | 0.501 mV | 0.707 |
| `ota_wr_s2` | 1.514 mV | 1.440 mV | 0.951 |

The `ota_wr_s1` ratio sits just inside the band. The 300-sample schematic run of *ota_wr:
wide-range OTA with cascode mirrors* (section Offset, at 588acb2) gave 0.722 mV for it, 1.02 of
the computed value, so the 30-seed figure reads low by its own scatter of about 13 %.

## Hysteresis

The comparator's hysteresis must survive both noise and the trip mirrors' mismatch. Two project
rows hold it (architecture, section 2): `hysteresis_width` asks the width's mean − 3σ to be at
least 8 times the rms noise at the decision point, and `idle_margin` asks the falling trip's
mean − 3σ to lie above the idle level of d by the same amount. `sizing/budget/hysteresis.tcl`
(namespace `budget::hysteresis`) computes both at tt_0 and tt_85, referred to vph like the
offset. The module `sizing/budget_hysteresis.tcl` registers

    tclsh sizing/size.tcl budget-hysteresis IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2

A trip plan is the comparator's tail current, the two trip mirrors as unit counts (output over
diode), and the number of `ml` units in series in each unit. The trips come from `trips-loads`
of `sizing/weakinv.tcl`, because the law n·UT·ln r does not hold with `ml` loads (Sizing, section
Trips). Each diode's I0 is the N `ml` unit's, times its units in parallel, over its units in
series. Where `trips-loads` finds no hysteresis, the budget still reports the width that the
fold reaches, and takes the lower of the two folds as the falling trip.

Each trip's σ is the N pair A_VT over its mirror's areas, √((1/A_diode + 1/A_out)/2) times
5.52 mV·µm, at weak-inversion weight. The comparator's pair offset moves both trips alike, so the
width's σ holds the two mirrors only. The falling trip's σ holds the decision offset of the
option (the filters, or the servo, and the comparator's pair) and the falling mirror, and the
offset's mean is taken against it. The idle level of d is zero by design, because both paths have
unit gain at DC (architecture, section 3.2).

### Noise at the decision point

No simulation of the filters gives the noise at d yet, so a study deck stands in for them.
`benches/study_decision_noise.spice` runs `.noise` on the drawn `ota_wr_s1` (schematic) as the
follower-integrator of the `ota_wr_speed` bench, into a 2.81 pF `cap_cmim` at 5 nA. pf_out is
one such node, and lp_out two in cascade. Gm2, its plate and the tail currents' noise are left
out. The noise is integrated from 1 Hz, the corner of the splitter's DC element, to 10 MHz.

| fixture | contents | command |
|---|---|---|
| `sizing/decision_noise.fixture` | rms noise of pf_out, lp_out and d at tt_0 and tt_85 | `tclsh sizing/fit/decision_noise.tcl` |

| corner | pf_out | lp_out | d | d at vph | 8 times, at vph |
|---|---|---|---|---|---|
| tt_0 | 108.6 µV | 142.0 µV | 178.7 µV | 197.5 µV | 1.580 mV |
| tt_85 | 140.4 µV | 176.3 µV | 225.4 µV | 249.1 µV | 1.993 mV |

For scale, kT/C of 2.81 pF is 36.7 µV at 0 °C, so each node carries about three times the kT/C
noise voltage. The fixture was made with ngspice-45 and made again at 7d7d1ec, where the generator
reproduced it. The offset fixture was made again from the same spec run at 7d7d1ec, also
unchanged.

### Result

Two plans were evaluated at 7d7d1ec, both with the comparator pair of 160 µm² a side and the servo
pair of 320 µm²:

    tclsh sizing/size.tcl budget-hysteresis 100n 5 4 7 8 1 160 320     # the architecture's plan
    tclsh sizing/size.tcl budget-hysteresis 200n 4 3 1 1 4 160 320     # four ml units in series a unit

The architecture's plan is 5:4 rising and 7:8 falling from single `ml` units at 100 nA (diodes of
320 and 640 µm², outputs of 400 and 560 µm²). The alternative is 4:3 rising and 1:1 falling at
200 nA, each unit a stack of four `ml` units (320 µm², a quarter of one unit's I0), which is 2 880
µm² of trip mirrors in all.

| figure, at vph | plan | tt_0 | tt_85 |
|---|---|---|---|
| rising trip | architecture | none (5.38 mV fold) | none |
| falling trip | architecture | none (5.40 mV fold) | none |
| width | architecture | −0.02 mV | −19.8 mV |
| width σ | architecture | 0.409 mV | 0.409 mV |
| width mean − 3σ, margin to 8 × noise | architecture | −1.25 mV, −2.83 mV | −21.05 mV, −23.05 mV |
| rising trip | alternative | 8.69 mV | 9.54 mV |
| falling trip | alternative | +0.64 mV | +5.32 mV |
| width | alternative | 8.06 mV | 4.22 mV |
| width σ | alternative | 0.388 mV | 0.388 mV |
| width mean − 3σ, margin to 8 × noise | alternative | 6.89 mV, +5.31 mV | 3.06 mV, +1.07 mV |
| falling trip mean − 3σ, margin, with the servo | alternative | −0.79 mV, −2.37 mV | 3.89 mV, +1.90 mV |
| falling trip mean − 3σ, margin, without the servo | alternative | −5.75 mV, −7.33 mV | −9.29 mV, −11.28 mV |

The architecture's plan has no hysteresis at either corner, which agrees with the trips study (cr1:
0.055 mV at tt_0 and none at tt_85), so it closes neither row. The alternative keeps its
hysteresis at tt_85, and its width closes at both corners with 1.07 mV to spare at tt_85. Its
falling trip does not close at tt_0: the 1:1 falling mirror puts it at +0.64 mV, and the row needs
it 3σ plus 1.58 mV above zero, about 3.1 mV with the servo. A falling ratio below 1 raises it, but
with `ml` loads it costs the hysteresis at tt_85 or pushes the rising trip toward the weakest
pulse's peak (+12.2 mV). For example, `budget-hysteresis 300n 4 3 7 8 4 160 320` has no
hysteresis at tt_85 (fold width −1.07 mV), and `budget-hysteresis 300n 3 2 7 8 8 160 320` closes
the width and, with the servo, the falling trip at both corners (falling trip +4.46 mV at tt_0),
but puts the rising trip at 12.19 mV at tt_0, on the weakest pulse's peak, and needs 12 800 µm² of
trip mirrors, nearly three times the comparator's share of 4 500 µm². The levers that architecture section 3.2 names are left: 1:1 mirrors
with a tail-current imbalance, or a smaller unit of the comparator's own with far less I0 than
the `ml` unit. Without the servo the falling trip misses at both corners, because the filters'
offset is larger than the trip itself.
