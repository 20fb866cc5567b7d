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
| Gm1 (phase filter) | vp | pf_out | about 1.2 G | `ota_wr_s1` |
| Gm2 (phase filter) | vn | C_pf's other plate, which follows vn | 1 | `ota_wr_s1` |
| first integrator | vp | lp_mid | about 0.6 G | `ota_wr_s1` |
| second integrator | lp_mid | lp_out | 1 | `ota_wr_s1` |

Here lp_mid is the node between the two integrators. Each reader is held against the cell that
the design file draws it as. The design file still puts the folded `ota_wr_s1` (D = 1) at every
instance, so every reader is read against it, although Gm1 and the first integrator ask a wider
linear range. The wide-linear-range cell `ota_wr_wide` is drawn and the range fixture holds it,
so this part reads it once the design file names it. The comparator's inputs are pf_out and
lp_out. The comparator is not drawn, so these nodes are held only against the OTAs above.

Each OTA's bounds are the least favourable over the bias currents of its rows (5, 20 and 100 nA
for `ota_wr_s1`), because the rows do not hold the design file's biases of Gm1 (8.0 nA) and Gm2
(217 nA). A bound with no value at some bias makes the budget fail, not pass. A bias at which the
cell's rows do not ask the figure is passed over, and a cell whose rows ask it at no bias fails:
`ota_wr_plain` has no input or linear range of its own, so a reader drawn as it fails.

### Cases

All swings are referred to vref and scale with G. The background moves vn up and every other
node down, and the pulses ride on that shift.

| case | shift at vph | pulses |
|---|---|---|
| `pulse` | none | amp 4 on 3 µA |
| `saw_30n`, `saw_1500n` | sawtooth's top below its period mean, ibg 30 nA and 1.5 µA | amp 4 on the top (60 nA, 3 µA) |
| `bg_rise` | k_rise·ΔV_bg, 30 nA to 3 µA | amp 4 on 3 µA |
| `bg_fall` | −k_fall·ΔV_bg, 3 µA to 30 nA | amp 1, the larger of 30 nA and 3 µA |

k_rise and k_fall are the largest fractions of the move that the first gain stage passes during
the bg_move row's 10 ms ramp and after it, at each corner and at the budget's G, from
`sizing/dc_element.fixture` (study *The first gain stage's DC element*). They are the fixture's
peak columns, not its k at the ramp's end: vph follows the log of the background current, so a
fast element passes most of the rise early in the ramp and little at its end. A G or ramp that
the fixture does not hold makes the budget fail. For vn and vp these cases are the
architecture's rule of section 3.1. The amp-1 pulses of the fall matter only for pf_out, which
they raise further.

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
| `sizing/ota_ranges.fixture` | icmr_lo, icmr_hi, linear range and output range of each drawn OTA cell at every corner and at the biases of its rows | `signoff run signoff/rx.toml`, then `tclsh sizing/fit/ota_ranges.tcl` |
| `sizing/dc_element.fixture` | k and peak fraction of the background ramp passed by the first gain stage, rising and falling, its corner and its output's level at rest, at every corner, G = 1 and 2, ramps of 10 and 1 ms | `signoff run signoff/rx.toml --only drc,lvs,pex`, then `tclsh sizing/fit/dc_element.tcl` |

The photoreceptor deck `sizing/fit/photorec.spice` is the N-MOS log receptor of architecture
section 3.1, W/L = 20/1 µm, with its drain at 1.2 V, its source at PH with 0.5 pF, and its gate
at 1.0 V, the bias below VDD that the study *Background move at the photoreceptor* used. The
pulses and the sawtooth are those of the locked stimulus. Its figures agree with that study
within 0.2 mV. The range fixture reads the OTA rows' input ranges from the spec run's
`values.csv` and the linear range in mV from the gm bench's logs of the same run. An input range
that holds to the end of the DC bench's sweep reads 0 V or 1.2 V, as the bench prints it.

The fixture holds each cell at the biases of its rows: `ota_wr_s1` at 5, 20 and 100 nA,
`ota_wr_wide` at 10, 20 and 50 nA and, for its input range alone, 100 nA, and `ota_wr_plain` at
5 and 10 nA. Its output range, out_lo and out_hi, is where the gain falls to the cell's own
bound: 60 dB for `ota_wr_s1` and 49.5 dB for `ota_wr_wide`, from the DC bench, and for
`ota_wr_plain` the follower's levels where the open-loop gain at 1 Hz falls to 60 dB, the narrower
of its ranges at 1.08 and 1.2 V. Where the gain at 0.4 V is already under the bound, the bench
prints no output range, and the fixture reads `none` (`ota_wr_s1` at 85 °C, 5 and 100 nA). A
figure that a cell's rows do not ask reads `unmeasured`: the plain cell's input and linear range,
and the wide cell's linear and output range at 100 nA. No budget reads the output range yet. The
OTA figures below come from the spec run on the tree of 7474f81, the folded cell without its tail
devices.

| figure | tt_0 | tt_85 |
|---|---|---|
| vph at 30 nA / 3 µA | 0.8559 / 0.7378 V | 0.9493 / 0.7990 V |
| ΔV_bg | 118.13 mV | 150.36 mV |
| amp-1 pulse at 30 nA / 3 µA | 17.11 / 21.28 mV | 21.71 / 27.25 mV |
| amp-4 pulse at 30 nA / 3 µA | 39.83 / 54.66 mV | 50.57 / 70.07 mV |
| `ota_wr_s1` input range, 5 to 100 nA | 0 V up to 0.8558 to 0.7268 V | 0 to 0.0594 V up to 0.9187 to 0.7612 V |
| `ota_wr_s1` linear range, 5 / 20 / 100 nA | 37.46 / 44.91 / 72.02 mV | 49.14 / 56.76 / 86.62 mV |

The folded cell's floor reaches 0 V at 0 °C, and its ceiling falls as I_B grows. Its linear range
grows with I_B, because the `ml` pair leaves weak inversion (Sizing, section Folded OTA), so the
least linear range is the one at 5 nA.

### Result at vref = 0.4 V and G = 1

The fixtures and the budget were made at 7474f81 from the spec run on that tree, with
`tclsh sizing/size.tcl budget-swings 0.4 1`. The budget does not close.

| node | least margin | corner | case, side | reader and bound |
|---|---|---|---|---|
| vn | +32.1 mV | ff_0 | `saw_1500n`, linear | Gm2, `ota_wr_s1` linear range 37.4 mV at 5 nA |
| vp | −89.8 mV | ss_85 | `saw_1500n`, linear | Gm1, `ota_wr_s1` linear range 49.3 mV at 5 nA |
| pf_out | +95.0 mV | ff_85 | `bg_rise`, floor | Gm1, `ota_wr_s1` icmr_lo 0.106 V at 100 nA |
| lp_mid | +23.0 mV | ff_0 | `saw_1500n`, linear | second integrator, `ota_wr_s1` linear range 37.4 mV at 5 nA |
| lp_out | +129.6 mV | ff_85 | `bg_rise`, floor | second integrator, `ota_wr_s1` icmr_lo 0.106 V at 100 nA |

Only the linear ranges miss:

| row | figure | bound | margin | corner |
|---|---|---|---|---|
| Gm1 linear range, vp − pf_out | 139.1 mV | 49.3 mV (`ota_wr_s1`, 5 nA) | −89.8 mV | ss_85 |
| first integrator linear range, vp − lp_mid | 71.9 mV | 49.3 mV (`ota_wr_s1`, 5 nA) | −22.6 mV | ss_85 |

Both are set by the amp-4 pulse on 3 µA (70.3 mV at ss_85) and the sawtooth's fall. Every input
range holds at every corner, the least by +95.0 mV (pf_out's floor on a background rise at ff_85
against 0.106 V at 100 nA).
Before the cell was folded, Gm1 was read against the degenerated cell, whose ceiling at ss_0 and
100 nA (0.431 V) missed by 102.4 mV, and its linear range by 39.0 mV.

### What would close it

The input ranges no longer limit vref or G. The linear ranges need the wide-linear-range cell
where the architecture places it: Gm1 must take 139 mV and the first integrator 72 mV at ss_85,
while `ota_wr_s1` gives 49.3 mV there at 5 nA. That is `ota_wr_wide` of repair 5a-2, whose rows
ask at least 140 mV at 85 °C. The range fixture made from `signoff run signoff/rx.toml` at
9f4bc58 holds it: its linear range at ss_85 is 238.8 mV at 10 nA, against Gm1's 139 mV, but its
input ceiling is 0.568 to 0.608 V at 100 nA (0.589 to 0.623 V at 50 nA) against `ota_wr_s1`'s
0.675 V or more, so at vref = 0.4 V the inputs of Gm1 and the first integrator have less room
above vref than on the folded cell. The budget is run on it when the design file switches Gm1
and the first integrator (repair 5b-2).

## CI cost

One run of `.ci/run` must end within the specification's limit of 60 minutes on 2 cores. The
architecture (section 9, Sign-off) gives 25 minutes of that to installs, layout and checks, and
counts the rest in simulated pulse periods of 28.6 µs: about 17 500 periods for the rx rows, the
stretch rows and the faults. `sizing/budget/ci.tcl` keeps that table as code, each line with the
kind of bench whose cost it takes, and turns every line into minutes on the 2 cores:

    minutes = periods × seconds per period per PSP instance of its kind × instances / 2 / 60

A line that simulates only part of the receiver counts its share of the instances. The
hysteresis_width line runs the comparator alone, which holds about a twentieth of rx_top, so its
900 periods (tt_0, tt_85 and ff_85, 30 seeds, 10 steps) count as 45. The AC rows simulate no
periods and are left out.

The kinds are those of the study *Step limit of the benches*, each with its own step limit in
`benches/step_limits.spice`. The detect rows, the supply and dc_shift rows and the unity-ratio
fault take the pulse train's cost, because their comparator toggles (the fault's leak bench
counts the edges of a comparator without hysteresis). The sawtooth and bg_move, a moving
background under pulses, take the sawtooth's. The leak row, idle and its straddle fault, whose
comparator holds its state, take the leak count's. The offset search and hysteresis_width, both
trip searches, take an offset-search step's.

| command | prints |
|---|---|
| `budget-ci INSTANCES` | each kind's cost, every line's minutes (`NAME_min`), the periods, the simulation's minutes, the fixed 25 minutes, the total, the limit, the margin, the largest line (`largest_NAME_min`), `instances_fit` (the instance cap of rx_top with the search at 5 periods a step), `instances_fit_search_1` (the cap at 1 period a step) and `search_periods_a_step` (the most periods a step, 5 down to 1, at which INSTANCES fit, or 0) |
| `budget-ci-check INSTANCES` | the same, but fails with the total, the largest line and the count that fits when the total is above 60 minutes |
| `budget-ci-search INSTANCES PERIODS_A_STEP` | the same with the offset search shortened to PERIODS_A_STEP periods a step |
| `budget-ci-otas` | the PSP instances of each OTA cell that the design file draws, counted in `blocks/ota_wr/ota_wr.spice`, and of the receiver's six OTAs |

For example:

    tclsh sizing/size.tcl budget-ci 126     # ... total_min = 57.0654, margin_min = 2.93457, instances_fit = 137

### The measured cost

The cost of a period comes from `sizing/ci_cost.fixture`, which `make ci-budget` rewrites: five
runs of each kind's deck at its step limit on the extracted cells, their wall time over the
periods and the deck's PSP instances (Simulation cost for the CI budget). The budget takes the
median of each kind. The committed fixture was made at 337dcf3:

| kind | step limit, reltol | per period per PSP instance |
|---|---|---|
| ota (the `ota_wr_speed` bench's transient) | 2 µs, 1e-3 | 0.52 ms |
| pulse train with an edge count | 5 µs, 1e-4 | 2.17 ms |
| leak count | 5 µs, 1e-3 | 0.51 ms |
| offset-search step | 5 µs, 1e-3 | 1.17 ms |
| sawtooth | 5 µs, 1e-4 | 2.35 ms |

The OTA kind takes no line of the table; it is timed for the OTA benches. At 100 ns the OTA deck
cost 3.13 ms (a098f15), six times its cost now. In the study's runs the stand-in decks'
transient times fell about twofold where the comparator toggles and 7 to 11 times where it does
not.

### The instance count of rx_top

rx_top is not built, so its instance count is an argument. Its six OTA instances (architecture,
section 3.3) give a lower bound. Each is counted in the netlist of the cell that the design file
draws it as, which is the folded `ota_wr_s1` (21 PSP instances) for all six today, so the six OTAs
hold 6 × 21 = 126 instances (`budget-ci-otas`). The bias, the photoreceptor, the comparator, the
servo and the gainamps' feedback elements are not counted, because they have no netlist yet.
They can only add to 126.

### Result

At 126 instances, from `tclsh sizing/size.tcl budget-ci 126` at 15e9f21 with the fixture of
337dcf3:

| line | kind | periods | minutes on 2 cores |
|---|---|---|---|
| bg_move | sawtooth | 4 620 | 11.4 |
| offset (10 steps × 5 periods) | offset | 6 000 | 7.4 |
| sawtooth | sawtooth | 2 148 | 5.3 |
| detect | pulse | 720 | 1.6 |
| detect_mismatch | pulse | 600 | 1.4 |
| detect_wide, detect_supply_range | pulse | 480 each | 1.1 each |
| unity-ratio fault | pulse | 360 | 0.8 |
| supply, dc_shift | pulse | 240 each | 0.5 each |
| idle, straddle fault | leak | 600 each | 0.3 each |
| leak | leak | 360 | 0.2 |
| hysteresis_width | offset | 45 | 0.1 |
| simulation | | 17 493 | 32.1 |
| total with the fixed 25 minutes | | | 57.1 |

The budget closes at the six OTAs' count with 2.9 minutes to spare, and the instance cap of
rx_top is 137 with the offset search at its 5 periods a step. The lines whose comparator toggles
take 23.8 of the 32.1 simulated minutes, and bg_move is the largest. The bias (30 PSP instances) and
the photoreceptor (`photorec_ntap`, 10) are drawn now and already take rx_top to 166, before the
comparator and the servo; the study's comparator stand-in alone holds 29. The lever the architecture names is a shorter offset
search, never a dropped row: at 1 period a step the cap is 168 instances, and 166 take 59.5
minutes (`budget-ci-search 166 1`), which leaves 2 instances for the comparator and the servo.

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

| instance | cell read | I_B, I_S | gain to d | source of the gain |
|---|---|---|---|---|
| Gm1 | `ota_wr_s1` | 8.0 nA, 10 nA | +1 | a follower, so pf_out sits at vref plus its offset (architecture, section 3.1, table) |
| Gm2 | `ota_wr_s1` | 217 nA, 217 nA | 0 | it drives C_pf's other plate, and C_pf blocks its DC (architecture, section 3: vn's DC does not reach pf_out) |
| first integrator | `ota_wr_s1` | 5 nA, 10 nA | −1 | followers in cascade, so lp_out carries both offsets (section 3.1, table) |
| second integrator | `ota_wr_s1` | 5 nA, 10 nA | −1 | as above |
| comparator pair | argument | | +1 | it compares d itself |
| rising trip mirror | argument | | +1 | in weak inversion its threshold error moves the rising trip one for one |
| servo pair | argument | | +1 | the servo nulls mean(d) to its own offset, in place of the four filter instances (sections 3.2 and 3.3) |

The cells and the currents are the design file's (section Supply, The choice it was run for).
Only the rising trip mirror enters row 3, because row 3 measures the rising trip. The falling
mirror enters the falling trip (section Hysteresis). d is referred to vph by G·|α|, the fraction
of a vph step that reaches d at a pulse's edge (architecture, section 3.2), with G = 1 and α from
`phase::alpha` at Gm2/Gm1 = 20, the smaller |α| of 20 and 30: G·|α| = 0.905.

Each instance's σ is `weakinv::offset_ota_folded_at` at the corner and at its own I_B and I_S
(Sizing, section Offset of the folded OTA): the pair, the sinks and the P mirror, each weighed by
its gm over the pair's, with gm/I from the charge-based EKV model of each unit fitted to
`sizing/units.fixture` (Sizing, section gm/I out of weak inversion). The devices and their units
are read from the cell's netlist (a P `ml` pair and mirror of 80 µm² a side, N `nl` sinks of
25 µm²). The pairs and mirrors use the pair A_VT, 3.11 mV·µm for P-MOS and 5.52 mV·µm for N-MOS.
At I_B = 5 nA the sinks carry I_S = 10 nA, four times a pair side's current, so they weigh 2.43
and the instance's σ is 2.87 mV at tt_0, against 1.32 mV at I_B = I_S = 20 nA.

The mean comes from the systematic offsets of the drawn OTA, Gm1's less the two integrators'.
The fixture holds the biases of each cell's row (5, 20 and 100 nA for `ota_wr_s1`), not Gm1's
8.0 nA, so each instance may sit at any of its cell's biases, and the largest |mean| over every
choice is kept. With the servo, the filters' systematic offsets are nulled as well. The servo
and the comparator are not drawn, so their own systematic offsets are not in the mean.

### Fixture

| fixture | contents | command |
|---|---|---|
| `sizing/ota_offsets.fixture` | `CELL_offset` of each drawn OTA cell at every corner and at the biases of its row, and its `CELL_offset_sigma` (30 samples, tt_0) with the I_B it was drawn at | `signoff run signoff/rx.toml`, then `tclsh sizing/fit/ota_offsets.tcl` |

The generator reads the rows from the spec run's `values.csv`, on the extracted cells. The
reader fails on a missing file, a first line that does not name the generator, a garbled line,
a line given twice, a corner or bias missing and a missing σ row, and the budget fails on an
instance whose cell the fixture does not hold. From the spec run on the tree of 7474f81, the
folded cell's systematic offsets lie within ±0.11 mV at every corner and bias but two: +0.86 mV
at ss_0 and +0.42 mV at ss_85, both at 100 nA.

Each σ line names the I_B of its row: 20 nA for `ota_wr_s1` and `ota_wr_wide`, 5 nA for
`ota_wr_plain`, whose bench takes I_S = 2 I_B and I_O = 8 I_B. The check (section Check against
the 30-seed runs) computes σ at 20 nA and refuses a σ line at another I_B. From `signoff run
signoff/rx.toml` at 9f4bc58, `ota_wr_wide`'s systematic offsets lie within −0.25 to +0.42 mV at
10 to 50 nA, with a σ of 7.49 mV, and `ota_wr_plain`'s within −0.25 to −0.15 mV at 5 and 10 nA,
with a σ of 4.73 mV. The folded cell's figures are those above.

### Result

The fixture was written at 7474f81 from the spec run on that tree, and the budget run there, where the folded cell's σ counts the sinks' width and current-factor errors (Sizing, section Offset of the folded OTA).
The comparator is taken with two P `wi` units a side (160 µm², as the comparators of the trips
study), the rising trip mirror of the architecture's plan (5:4 of single `ml` units, 80 µm² each)
and a servo pair of 320 µm² a side:

    tclsh sizing/size.tcl budget-offset 160 80 5 4 320

| term, mV at d | tt_0 | tt_85 |
|---|---|---|
| Gm1 (8.0 nA, 10 nA) | 2.025 | 2.179 |
| Gm2 | 0 | 0 |
| each integrator (5 nA, 10 nA) | 3.184 | 3.487 |
| comparator pair | 0.246 | 0.246 |
| rising trip mirror | 0.293 | 0.293 |
| servo pair | 0.174 | 0.174 |

| option | corner | σ at d | mean at d | \|mean\| + 3σ at vph | margin to 5 mV | margin to 3 mV |
|---|---|---|---|---|---|---|
| without the servo | tt_0 | 4.953 mV | −0.141 mV | 16.58 mV | −11.58 mV | −13.58 mV |
| without the servo | tt_85 | 5.405 mV | +0.209 mV | 18.15 mV | −13.15 mV | −15.15 mV |
| with the servo | tt_0, tt_85 | 0.420 mV | 0 | 1.39 mV | +3.61 mV | +1.61 mV |

Without the servo the budget does not close at either corner, and it misses by more than before
the fold (−11.61 mV at tt_85 then). The mean is now small: the folded cell's systematic offsets
largely cancel between Gm1 and the integrators. The σ has grown instead, because the integrators
run their pair at 2.5 nA a side against sinks of 10 nA, so the sinks' N mismatch reaches the input
2.4 times over, and their narrow width adds a current error as large again. The filters' matched area would have to grow 41.3 times at tt_0 and 52.7 times at
tt_85 to reach 3 mV. The levers that act on the largest term are an I_S nearer the sinks' floor
of 7.6 nA at low I_B, a higher I_B for the integrators (whose capacitors grow with it), and larger
sinks.

With the servo the budget closes at both corners with 1.39 mV, as before, because the servo's
terms do not depend on the OTAs. Any servo pair above 14.4 µm² a side reaches 3 mV, because the
comparator's terms leave 0.82 mV of σ at d for it. So the servo's mismatch does not set its area.
Its own systematic offset, which no run gives yet, may. With the alternative trip mirror of
section Hysteresis (4:3 of 320 µm² units) the figure is 1.14 mV.

The mean at the other corners, from the same command: −0.10 mV (ff_0), +0.16 mV (ff_85),
−1.71 mV (ss_0) and −0.93 mV (ss_85) at d. Row 3 is not measured there.

### Check against the 30-seed runs

`budget-offset-check` compares each drawn cell's computed σ, at the offset bench's I_B = I_S =
20 nA, with the 30-seed figure of the fixture and fails outside 0.7 to 1.4, the band of the
mismatch rows, so a factor of 2 either way fails. At 7474f81 with the fixture above:

| cell | computed | simulated, 30 samples, extracted | simulated / computed |
|---|---|---|---|
| `ota_wr_s1`, folded | 1.528 mV | 1.132 mV | 0.741 |

The computed σ counts the sinks' width and current-factor errors (Sizing, section Offset of the
folded OTA); without them it was 1.317 mV. The bench's hand value is 1.498 mV, with the weights of
the schematic's operating point, and 300 schematic samples give 1.455 mV; the 30 extracted
samples of the offsets fixture (made at 7474f81) are a low draw. The cell before it was
folded gave 0.708 mV computed against 0.501 mV in 30 seeds.

## Hysteresis

The comparator's hysteresis must survive both noise and the trip mirrors' mismatch. Two project
rows hold it (architecture, section 2): `hysteresis_width` asks the width's mean − 3σ to be at
least 8 times the rms noise at the decision point at tt_0, tt_85 and ff_85, and `idle_margin`
asks the falling trip's mean − 3σ to lie above the idle level of d by the same amount at tt_0 and
tt_85. `sizing/budget/hysteresis.tcl` (namespace `budget::hysteresis`) computes both at those
corners, referred to vph like the offset. The module `sizing/budget_hysteresis.tcl` registers

    tclsh sizing/size.tcl budget-hysteresis IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2
    tclsh sizing/size.tcl budget-hysteresis-units TYPE UNIT IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2
    tclsh sizing/size.tcl budget-hysteresis-imbalance IB I_FIXED I_STEERED A_CMP_PAIR_UM2 A_SERVO_UM2

A plan is of one of two kinds. A ratio plan is a latch: the comparator's tail current, the two
trip mirrors as unit counts (output over diode), the number of units in series in each unit, and
the unit (N `ml` for `budget-hysteresis`). Its trips come from `trips-loads` of
`sizing/weakinv.tcl`, because the law n·UT·ln r does not hold with leaky loads (Sizing, section
Trips). Each diode's current at V_GS = 0 is the unit's from its fit below 1 nA, the larger of I0
and id0, times its units in parallel, over its units in series. Where `trips-loads` finds no
hysteresis, the budget still reports the width that the fold reaches, and takes the lower of the
two folds as the falling trip. An imbalance plan is the stage of *The comparator's trip plan*: the
tail I_B, the fixed current I_F and the steered current I_H, with its trips from
`trips-imbalance`.

A ratio plan's trip σ is the pair A_VT of its unit's type over its mirror's areas,
√((1/A_diode + 1/A_out)/2) times 5.52 mV·µm (N) or 3.11 mV·µm (P), at weak-inversion weight. An
imbalance plan's trips move with the errors of I_F and I_H, each one P `ml` unit against a
reference of the same size, its threshold σ times its gm/I: a trip at n·UT·ln((I_B + x)/(I_B − x))
moves by n·UT·2I_B/(I_B² − x²) a unit of x, with x = I_F + I_H at the rising trip and I_F − I_H at
the falling one. So I_H's error moves the width by the sum of the two slopes and I_F's by their
difference, which nearly cancels. The stage's sinks and mirror (`offset-ota-folded`'s parts with
four `nl` units a sink and a P `ml` mirror at I_S = I_B) move both trips alike. The comparator's
pair offset moves both trips alike too, so the width's σ holds the trip parts only. The falling
trip's σ holds the decision offset of the option (the filters, or the servo, and the comparator's
pair) and the falling trip's own parts, and the offset's mean is taken against it. The offset part
takes the rising trip's parts from the same plan (`budget::hysteresis::comparator`). The idle
level of d is zero by design, because both paths have unit gain at DC (architecture, section 3.2).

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
| tt_0 | 132.2 µV | 165.4 µV | 211.7 µV | 234.0 µV | 1.872 mV |
| tt_85 | 155.3 µV | 194.3 µV | 248.7 µV | 274.9 µV | 2.199 mV |

The fixture holds tt_0 and tt_85, and ff_85 takes tt_85's figure: the temperature and the
capacitors are the same, and the deck at ff_85 gave 1.003 times its tt_85 figure on the tree of
8ba198a (*The comparator's trip plan*, section Runs).

For scale, kT/C of 2.81 pF is 36.7 µV at 0 °C, so each node carries three to four times the kT/C
noise voltage. The fixture was made with ngspice-45 on the folded `ota_wr_s1`, with the sinks fed
I_S = max(I_B, 10 nA) at its ibn port, by `tclsh sizing/fit/decision_noise.tcl` on the tree of
1ca76d9. The folded cell is noisier than the unfolded one (d was 178.7 and 225.4 µV at 7d7d1ec),
because the sinks' noise current reaches the input, like their mismatch, by their current over
the pair's.

### Result

Five plans at ea672fa, each with the comparator pair of 160 µm² a side and the servo pair of
320 µm²:

    tclsh sizing/size.tcl budget-hysteresis 100n 5 4 7 8 1 160 320                   # architecture's plan, N ml
    tclsh sizing/size.tcl budget-hysteresis 200n 4 3 1 1 4 160 320                   # four N ml in series a unit
    tclsh sizing/size.tcl budget-hysteresis-units n vl 150n 5 4 7 8 1 160 320        # plan a
    tclsh sizing/size.tcl budget-hysteresis-units p ml 100n 5 4 7 8 1 160 320        # plan c
    tclsh sizing/size.tcl budget-hysteresis-imbalance 100n 10n 2.5n 160 320          # plan b, the design's

| plan, at vph | width tt_0 | width tt_85 | width ff_85 | width σ | width margin, least | falling margin with servo, least |
|---|---|---|---|---|---|---|
| 5:4, 7:8, N `ml`, 100 nA | none | none | none | 0.409 mV | −34.45 mV (ff_85) | −7.52 mV (tt_85) |
| 4:3, 1:1, four N `ml` in series, 200 nA | 8.05 mV | 4.10 mV | 0.48 mV | 0.388 mV | −2.88 mV (ff_85) | −2.66 mV (tt_0) |
| a: 5:4, 7:8, N `vl`, 150 nA | 2.53 mV | 1.87 mV | 0.96 mV | 0.366 mV | −2.33 mV (ff_85) | +1.23 mV (tt_0) |
| c: 5:4, 7:8, P `ml`, 100 nA | 2.66 mV | 2.46 mV | 1.57 mV | 0.230 mV | −1.32 mV (ff_85) | +1.29 mV (tt_0) |
| b: 10 and 2.5 nA on 100 nA | 3.17 mV | 4.29 mV | 4.32 mV | 0.037 mV | +1.18 mV (tt_0) | +0.96 mV (tt_0) |

Only the imbalance plan closes the width at all three corners, and with the servo its falling
trip closes at tt_0 and tt_85; the trip-plan study chose it, and `sizing/budget/design.tcl` holds
it. The latches' figures are `trips-units`' and overstate the `vl` latch's width (its simulated
width is 0.76, 0.14 and 0.0003 mV at d), and the series alternative that closed the width at tt_0
and tt_85 loses it at ff_85. Without the servo the falling trip misses at both corners for every
plan (−13.8 mV at tt_0 for the imbalance plan), because the filters' offset is larger than the
trip itself. The imbalance plan's stage adds 0.47 to 0.59 mV of offset at d (its sinks and
mirror), so the offset part's servo target closes with 0.79 mV to spare at tt_85 instead of
1.61 mV at tt_0. The trips, the width and the rows with the servo do not depend on the OTAs.

## Window

The comparator decides on d = pf_out − lp_out, referred to vph. Its rising trip V+ must lie
above the strongest leak's peak of d plus the decision offset and below the weakest pulse's peak
less that offset. Its falling trip V− must lie above zero plus the offset, so that OUT cannot rest
high at idle, and above the between-pulse level of d plus the offset, so that OUT falls after
every pulse (architecture section 3.2, Decision window). `sizing/budget/window.tcl` (namespace
`budget::window`) holds the trips against d at the six corners. The module
`sizing/budget_window.tcl` registers three commands:

| command | prints |
|---|---|
| `budget-window VPLUS_MV VMINUS_MV OFFSET_MV` | the least margin of each of the four bounds, with the corner, f0 and Gm2/Gm1 that set it, and `closes` |
| `budget-window-plan` | the same at the architecture's plan, V+ = 7.5 mV, V− = 4.5 mV and an offset bound of 3 mV |
| `budget-window-check` | for each figure, the ratio of simulated to computed that lies farthest from 1, and fails when any ratio lies outside 1 ± 0.2 |

The trips and the offset bound (|mean| + 3σ) are arguments, because the hysteresis and offset
budgets will supply them. Until then `budget-window-plan` takes the plan of architecture section
3.2 (Hysteresis width). `budget::window::rows VPLUS VMINUS OFFSET` returns every row as
`{budget item corner figure bound margin unit source}` in mV, with item `{CHECK f0 ratio}`, the
figure being the level that the trip must clear.

### The study of d

`benches/study_window.spice` is a study of the linear signal path, so everything but the
photoreceptor is ideal. The receptor is the N-MOS log element of `sizing/fit/photorec.spice`
(W/L = 20/1 µm, gate at 1.0 V, 0.5 pF at PH), simulated with the kit's models, so the pulse
heights and their edges are those of each corner. The splitter is a 1 Hz high-pass with gains −G
and +G (G = 1). The phase filter is Gm1 from vp and Gm2 from vn with C_pf between their outputs
(Gm1 = 100 nS, C_pf = Gm1/(2π f0)), and the lowpass is two follower integrators with their knee
at f0. The stimulus is the locked one, and two trains are run at each corner:

- the weakest pulse, amp 1 on 30 nA;
- the strongest leak, leak_frac × amp_full = 0.02 × 4 = 0.08 on 3 µA (the specification's leak
  row).

The generator `sizing/fit/window.tcl` runs the deck at the six corners, at f0 of 5 and 8 kHz and
Gm2/Gm1 of 20 and 30 (the ends of architecture section 3.3), and writes `sizing/window.fixture`:

    tclsh sizing/fit/window.tcl                              # 24 lines, about 40 s
    tclsh sizing/fit/window.tcl -f0 "5e3 6e3" -ratio 25      # other filters

For each line the fixture holds the drop of vph, the peak of d in the last of the 16 cycles, the
least of the 16 cycles' peaks, the between-pulse level (the highest of the cycles' lowest values
between pulses) and that of the last cycle, and the leak's drop and its highest d. The budget takes
the weakest pulse at the least of its 16 peaks, because row 1 of the specification judges every
cycle. The least peak falls early in the train, where pf_out's mean, through one pole, has
fallen further than lp_out's through two, and it is 0.5 to 0.75 mV below the last cycle's peak.
The between-pulse level is the first cycle's, before the two means have moved apart, and it is up
to 0.9 mV above the last cycle's.

### Figures

From `tclsh sizing/fit/window.tcl` at commit 8478158 (ngspice-45), at f0 = 5 kHz and
Gm2/Gm1 = 20, in mV at vph:

| corner | weakest pulse at vph | d, last cycle's peak | d, least peak | between-pulse level | leak at vph | leak's peak of d |
|---|---|---|---|---|---|---|
| tt_0 | 17.11 | 13.02 | 12.48 | −5.41 | 2.25 | 2.02 |
| tt_85 | 21.71 | 16.30 | 15.62 | −6.75 | 2.88 | 2.58 |
| ss_0 | 16.94 | 12.90 | 12.37 | −5.37 | 2.24 | 2.01 |
| ss_85 | 21.56 | 16.20 | 15.52 | −6.71 | 2.87 | 2.58 |

The ff corners lie within 0.05 mV of the tt ones. At 8 kHz the peaks are 0.5 to 0.7 mV higher
and the between-pulse level 2 to 2.5 mV lower. At Gm2/Gm1 = 30 every peak is about 3 % higher,
the leak's included. The weakest pulse's drop at vph agrees with `sizing/photorec.fixture` within
0.01 mV.

### Result at the plan

From `tclsh sizing/size.tcl budget-window-plan` at commit 8478158, the window closes at V+ =
7.5 mV, V− = 4.5 mV and an offset bound of 3 mV:

| bound | least margin | corner, f0, Gm2/Gm1 | level to clear |
|---|---|---|---|
| V+ above the leak's peak + offset | +1.83 mV | tt_85, 5 kHz, 30 | 5.67 mV |
| V+ below the weakest pulse's least peak − offset | +1.87 mV | ss_0, 5 kHz, 20 | 9.37 mV |
| V− above zero + offset | +1.50 mV | every corner | 3.00 mV |
| V− above the between-pulse level + offset | +6.87 mV | ss_0, 5 kHz, 20 | −2.37 mV |

At 85 °C the weakest pulse's margin grows to 5.0 mV, while the leak's shrinks to 1.83 mV. The
offset that the plan's trips can take is therefore set by V+ against the leak at 85 °C (4.83 mV)
and by V− against zero (4.5 mV). Note that the trips of architecture section 3.2 scale with
temperature as nUT, as the pulses do, so that at 85 °C V+ and V− will be about 30 % larger than
the values of the plan. At a V+ of 9.8 mV, the larger 85 °C values still lie below the weakest
pulse's least peak less the offset (12.5 mV).

The study has ideal OTAs, no splitter poles and no servo. The architecture's behavioural study
(section 3.2) had a weakest pulse reaching +12.2 mV and a leak peak of +1.35 mV at 0 °C, with
tanh OTAs and splitter poles at 150 kHz, against 12.48 and 2.02 mV here. The ideal path passes
more of the leak's short pulse, so the leak bound here is the stricter one.

### The check

`budget-window-check` computes the same figures a second way, from the pulse heights through the
filters' transfer functions. The phase filter is α + (1 − α)/(1 + s τ_p), with α from
`phase::alpha` at Gm1/Gm2 = 1/ratio and τ_p = (1 + Gm1/Gm2)/ω0, and the lowpass is
1/(1 + s/ω0)². The train of 16 ideal steps at vph has the weakest pulse's height from
`sizing/photorec.fixture` and the leak's from the window fixture, because the receptor fixture
has no leak. At commit 8478158 every simulated figure lies between 0.85 and 0.99 of the computed
one:

| figure | ratio farthest from 1 | at |
|---|---|---|
| last cycle's peak | 0.899 | ff_85, 8 kHz, 20 |
| least peak | 0.895 | ff_85, 8 kHz, 20 |
| between-pulse level | 0.855 | ff_85, 8 kHz, 20 |
| leak's peak | 0.987 | tt_85, 8 kHz, 20 |

The computed train has ideal steps, and the receptor at 30 nA settles to within 0.1 mV only
about 1 µs after an edge. That lag is why the weakest pulse's figures come out 6 to 15 % lower
than computed, while the leak, on 3 µA, agrees within 1.3 %. With the receptor and Iph replaced
by an ideal vph pulse of 17.109 mV with 1 ns edges, the deck of commit 8478158 gives 13.873 mV
for the last peak at tt_0, 5 kHz and 20, against 13.874 mV computed, and 13.790 mV with the
stimulus's 200 ns edges. The tolerance is therefore 0.2, which still catches a factor of 2 or a
swapped sign (a ratio of 0.5, 2 or −1).

### Tests

`tests/budget_window.test` holds 31 cases, with their inputs in `tests/cases/window_*`. Each of
the four bounds is tested 1 µV past and 1 µV inside. The worst corner is picked with tt_0 first
and with ss_85 last. A missing fixture, a word for a number, a short line, a missing corner, a
repeated line, and a fixture without its generator or kit line must each fail. The sign of the
path is tested on the simulated fixture (a light pulse lowers vph, raises d and leaves d below
zero between pulses), on the computed train, and by fixtures in which a pulse lowers d. The check
must catch figures doubled at one line and a between-pulse level of the other sign.

## Supply

Row 5 of the specification allows 3 µA at amp 4, photocurrent excluded, and architecture section
3.3 holds the blocks to 2.7 µA at ff_85, where the reference current is highest, with a share for
each block. `sizing/budget/supply.tcl` (namespace `budget::supply`) sums the blocks' currents at
ff_85 against those shares and both sums:

    tclsh sizing/size.tcl budget-supply

It prints each block's current and margin in nA, the sum's margins against 2 700 and 3 000 nA, and
`closes = 1` only when every margin is positive. `budget::supply::rows` returns the rows in the
common form, and `budget::supply::check` fails when the sum is above 2.7 µA.

### Where the currents come from

An OTA instance draws the supply current of its drawn cell at its I_B and I_S, taken from
`sizing/ota_supply.fixture` and interpolated linearly in I_B between the simulated biases. The
fixture holds one I_S (and, for `ota_wr_plain`, one I_O) at each I_B, the rule of the cell's own
benches, with a point at 10 nA where the folded cells' rule max(I_B, 10 nA) bends, so the
interpolation of I_S is exact. An instance whose I_S, or I_O where it is given, is not the
fixture's at its I_B fails, as does a bias outside the simulated range, because leakage at ff_85
makes the current over I_B grow toward the least bias. The fixture's generator runs the deck
`sizing/fit/ota_supply.spice`, which holds the three cells of `blocks/ota_wr/ota_wr.spice` at
ff_85, each on its own supply with its bias ports fed from it, as the bias block's P mirror
outputs will feed them. `ota_wr_s1` and `ota_wr_wide` have their inputs and output at 0.4 V, ib
drawing I_B and ibn taking I_S = max(I_B, 10 nA). `ota_wr_plain` is a follower at 0.45 V, the
splitter's reference, with I_S = 2 I_B into ibn and I_O = 8 I_B into io, as in its benches:

    tclsh sizing/fit/ota_supply.tcl     # runs ngspice in build/fit_supply/ff_85, rewrites sizing/ota_supply.fixture

From the generator at 9f4bc58 (ngspice-45), with the current by hand 3 I_S for the folded cells
and 3 I_S + 2 I_O for the plain cell:

| I_B | I_S | `ota_wr_s1` | over 3 I_S | `ota_wr_wide` | over 3 I_S |
|---|---|---|---|---|---|
| 2 nA | 10 nA | 30.19 nA | 1.006 | 30.17 nA | 1.006 |
| 5 nA | 10 nA | 30.23 nA | 1.008 | 30.20 nA | 1.007 |
| 10 nA | 10 nA | 30.30 nA | 1.010 | 30.27 nA | 1.009 |
| 20 nA | 20 nA | 60.12 nA | 1.002 | 60.08 nA | 1.001 |
| 100 nA | 100 nA | 298.2 nA | 0.994 | 298.2 nA | 0.994 |
| 300 nA | 300 nA | 878.8 nA | 0.977 | 878.9 nA | 0.977 |

| I_B | I_S | I_O | `ota_wr_plain` | over 3 I_S + 2 I_O |
|---|---|---|---|---|
| 5 nA | 10 nA | 40 nA | 111.1 nA | 1.010 |
| 10 nA | 20 nA | 80 nA | 220.6 nA | 1.003 |
| 20 nA | 40 nA | 160 nA | 439.0 nA | 0.998 |
| 50 nA | 100 nA | 400 nA | 1 086.7 nA | 0.988 |
| 100 nA | 200 nA | 800 nA | 2 081.1 nA | 0.946 |

The folded cells draw 3 I_S by hand: the tail I_B at ib, the P mirror I_S − I_B/2 a side, and the
sinks' diode I_S. The simulated current lies within 2.3 % of that, and the two folded cells agree
within 0.1 %. Above 10 nA, where I_S = I_B, the cell draws 3 I_B, against 2.5 I_B before it
was folded; the bias block's reference branches are counted in its own share. The plain cell adds
2 I_O for the output sink's diode and the output stage. It starts at 5 nA, where its I_S of 2 I_B
reaches the 10 nA of its rows, and its points above 10 nA lie outside its rows, so they are
figures of the deck only. At 100 nA the cell draws 5.4 % under its hand value. The
figures are of the schematic, not of the extraction, because an OTA's wiring capacitance does not
change its DC current. The design file still puts `ota_wr_s1` at every instance, so the result
below is unchanged by the two new cells.

The bias, the comparator and the servo are not drawn, so each is taken at its share with a margin
of 0. Their rows are therefore never met, and the budget cannot close until they have simulated
figures. The photoreceptor carries the photocurrent, which row 5 excludes.

### The choice it was run for

The instances, their cells and their currents come from `sizing/budget/design.tcl`, which every
budget part reads. Every instance is drawn as the folded `ota_wr_s1` for now. Gm1 and the first
integrator are to take `ota_wr_wide` and the splitter's gainamps `ota_wr_plain` (repair 5b-2),
whose supply, range, offset and area figures the fixtures already hold. Gm1 and Gm2 take the I_B
that gives their transconductance at ff_85, where UT is largest. A pair side's gm at I_B/2 is its current times
the P `ml` unit's gm/I from `weakinv::gm_over_i` (Sizing, section gm/I out of weak inversion),
over D. Gm1 is 100 nS, which gives 8.03 nA (the weak-inversion law 2 n UT gm gives 8.03 nA too),
and Gm2 is 20 times that, which gives 217.2 nA against 160.6 nA by the law. The gainamps take
20 nA and the integrators 5 nA, as the design file explains. Every instance's sinks take
I_S = max(I_B, 10 nA).

Note that the model reads the `ml` pair's gm at ff_85 and 50 nA a side 1.3 times higher than the
gm bench does (Sizing, section Folded OTA), so Gm2's 217 nA is too small by about that much. It
also lies above the rows' 100 nA, where the `nl` sinks are in moderate inversion and the cell's
gain misses its row. The currents are the design file's, so another choice can be run without
editing the part.

The design file also holds each instance's floors by the 20-times rule at ff_85
(`budget::design::floors`): a pair side must carry 20 times the P `ml` unit's current at
V_GS = 0, so I_B ≥ 1.71 nA, and a sink 20 times the `nl` unit's, so I_S ≥ 7.60 nA
(`tclsh sizing/size.tcl unit-floor p ml` and `unit-floor n nl`). Every part that reads the
currents fails on an instance below a floor. The choice above meets both, the least I_S (10 nA)
by 1.3 times.

### Result

From `tclsh sizing/size.tcl budget-supply` at 7474f81, with the fixture made there:

| block | instances, I_B / I_S | current at ff_85 | share | margin |
|---|---|---|---|---|
| bias | not drawn | (300 nA) | 300 nA | 0 |
| gainamp, each | `ota_wr_s1` at 20 / 20 nA | 60.1 nA | 200 nA | +139.9 nA |
| phase_filter | Gm1 at 8.03 / 10 nA, Gm2 at 217.2 / 217.2 nA | 668.7 nA | 450 nA | −218.7 nA |
| lowpass | two at 5 / 10 nA | 60.5 nA | 150 nA | +89.5 nA |
| comparator | not drawn | (350 nA) | 350 nA | 0 |
| servo | not drawn | (100 nA) | 100 nA | 0 |
| sum | | 1 599.4 nA | 2 700 nA | +1 100.6 nA |

The budget does not close. The phase filter takes 668.7 nA of its 450 nA, about 638 nA of it
Gm2's, because the folded cell draws 3 I_B where the former cell drew 2.5 I_B, and the `ml` pair
needs more than the weak-inversion current for 2 µS. Before the fold the phase filter took
437.7 nA at 4d5cffa and closed by 12.3 nA. The sum still closes, with 1 100.6 nA to spare against
the architecture's 2.7 µA and 1 400.6 nA against the specification's 3 µA. Within the phase
filter's share, Gm2 can take at most about 140 nA, which gives 1.40 µS by the model (70 nA a side at 20.1 /V), a Gm2/Gm1 of 14 against the
architecture's 20 to 30. The levers are a smaller Gm1 with C_pf scaled to it, a larger share for
the phase filter from the sum's spare current, or sinks below I_B for Gm2 (the cell needs I_S
above I_B/2 only).

## Area

Row 6 of the specification allows 60 000 µm² for rx_top, and architecture section 3.3 gives each
block a share. `sizing/budget/area.tcl` (namespace `budget::area`) builds each block's area from
measured cells only:

    tclsh sizing/size.tcl budget-area         # each block, the OTA cells, the sum, the largest block
    tclsh sizing/size.tcl budget-area-check   # the capacitor model against caparray_11

`budget::area::rows` returns the rows in the common form, and `budget::area::check` fails when the
sum is above 60 000 µm², naming the largest block.

### Where the areas come from

`sizing/areas.fixture` holds signoff's `CELL.area_um2` of the unit capacitor, the sample tilings,
the three OTA cells and `photorec_ntap`, with each cell's bounding box from its GDS. Its generator
reads the report of a signoff run, and fails where a cell's figure is missing or signoff's area is
not the bounding box:

    signoff run signoff/rx.toml
    tclsh sizing/fit/areas.tcl          # reads build/signoff/rx/report.json and build/gds, rewrites sizing/areas.fixture

From the run at 9f4bc58, `ota_wr_wide` is 5 148.86 µm² (273.73 × 18.81 µm), `ota_wr_plain`
9 220.85 µm² (362.17 × 25.46 µm) and `photorec_ntap` 1 173.65 µm² (40.78 × 28.78 µm); the other
cells are as before. The budget reads only the cells that the design file places, all `ota_wr_s1`
for now, so its figures below are unchanged.

Each block is estimated as follows:

| block | estimate |
|---|---|
| gainamp, each | one `ota_wr_s1`, measured, and a C1:C2 array of 2:2 units |
| phase_filter | Gm1 and Gm2 as `ota_wr_s1`, measured, and C_pf as one array of 21 units |
| lowpass | two `ota_wr_s1`, measured, and both integrators' capacitors in one 14:14 array |
| bias, photorec, comparator, servo | no parts yet, so each is taken at its share with a margin of 0 |

The capacitor values come from the design file. C_pf is Gm1/(2π f0) at f0 = 5 kHz, 3.18 pF, and
each integrator is its own gm at ff_85 over 2π f0, 2.12 pF at 5 nA. Each is rounded up to whole
units of 151.6 fF. An array's size is taken from the tiler's own arrangement
(`tiles::cap_arrange`), with its dummy ring, so a 21-unit array is 5 × 9 slots. Its area is
(columns · pitch_x + over_x) · (rows · pitch_y + over_y). The pitch and overhead are measured on
the two sample arrays, which differ by one column and two rows of slots: caparray_11 is 78.95 ×
77.60 µm in 6 × 6 slots, and caparray_14 is 91.95 × 51.60 µm in 4 × 7 slots. They give a pitch
of 13.00 µm both ways, 0.95 µm over in x and 0.40 µm under in y.

### The check

`budget-area-check` computes caparray_11 from the tiler's pitch (13.0 µm, lib/cap.tcl) and the
overhead that caparray_14 alone leaves, and compares it with caparray_11's measured area. Both are
6 126.52 µm², a ratio of 1.000. The check fails outside 1 ± 0.1, which catches a factor of 2 and
also one row of units of caparray_11 too many or too few.

### Result

From `tclsh sizing/size.tcl budget-area` at 7474f81, with the fixture made there from the lvs run
on the same tree (the folded cell without its tail devices):

| block | area | share | margin |
|---|---|---|---|
| bias | (5 000 µm²) | 5 000 µm² | 0 |
| photorec | (1 000 µm²) | 1 000 µm² | 0 |
| gainamp, each | 7 594 µm² (4 861 + 2 732) | 4 000 µm² | −3 594 µm² |
| phase_filter | 17 342 µm² (2 × 4 861 + 7 620) | 9 000 µm² | −8 342 µm² |
| lowpass | 18 876 µm² (2 × 4 861 + 9 153) | 12 000 µm² | −6 876 µm² |
| comparator | (4 500 µm²) | 4 500 µm² | 0 |
| servo | (6 000 µm²) | 6 000 µm² | 0 |
| sum, before rings and routing | 67 906 µm² | 60 000 µm² | −7 906 µm² |

The budget does not close. The sum is 7 906 µm² over the specification's 60 000 µm² before
rx_top's rings and routing (33 153 µm² over before the fold), and the largest block is the
lowpass. The six OTA cells take 29 169 µm², because the folded `ota_wr_s1` is 4 861 µm² against
the architecture's share of 2 500 µm² an instance. Its row of five `nl` sinks, each 0.5/50 µm
drawn with the gate along x, sets its width of 258.45 µm. The capacitors take 22 237 µm², as
before. The levers are the OTA cell's own (an `nl` unit drawn with its gate along y, fewer `ml`
units where matching does not count), the offset servo, which removes the filters' offsets so
that their devices need not be sized for mismatch (architecture, section 3.2), and a smaller
integrator bias, because each integrator's capacitor is proportional to its I_B at a fixed f0.

## The driver

`sizing/budget.tcl` gathers every part of `sizing/budget/`, calls each part's `rows` with the
design file's values for any argument without a default, and writes two generated files:

    tclsh sizing/budget.tcl --report    # doc/budget.md
    tclsh sizing/budget.tcl --choice    # sizing/choice.tcl

A part is reported as closing only when every row's margin is positive. A part whose file is
missing is listed as missing, and one whose rows cannot be had (no `rows` proc, a missing or
garbled fixture, an argument the design file does not hold) as failed with its reason. The report
gives the worst row of each part, one table for each part with the worst row of each item, and
the command and commit of every fixture it read, from the fixture's header. The choice file lists
vref, G, the cell of each OTA instance, the tail and sink currents, the capacitors, the servo's input area
and crossover, and the trip ratios and trip-mirror areas, each with the budgets that constrain it
and whether each closes. `tclsh sizing/size.tcl budget-summary` prints each part's status as 1,
0, or −1 for a part that is missing or failed.

In the Budget report made by `tclsh sizing/budget.tcl --report` at 38ecabf every part runs on
the folded cell, and only the window closes:

| budget | worst row | margin | before the fold (890630c) |
|---|---|---|---|
| swings | Gm1's linear range at ss_85 | −89.8 mV | −102.4 mV (Gm1's ceiling at ss_0) |
| CI cost | 126 instances | −22.5 min | −68.4 min at 230 instances |
| supply | the phase filter's share | −218.7 nA | 0 (blocks not drawn; the phase filter +12.3 nA) |
| area | the sum | −7 906 µm² | −33 153 µm² |
| offset | without the servo, 3 mV at tt_85 | −15.2 mV | −11.6 mV |
| hysteresis | the falling trip without the servo at tt_85, architecture's plan | −24.3 mV | −23.0 mV |
| window | V− above zero plus the offset | +1.50 mV | +1.50 mV |

In the report made at 15e9f21, after the step-limit study and with each line at its kind's cost,
the CI cost closes at the six OTAs' 126 instances with +2.9 minutes, and its instance cap of
rx_top is 137 (section CI cost).
