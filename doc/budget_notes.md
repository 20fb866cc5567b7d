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
| Gm1 (phase filter) | vp | pf_out | about 1.2 G | `ota_wr_wide` |
| Gm2 (phase filter) | vn | C_pf's other plate, which follows vn | 1 | `ota_wr_s1` |
| first integrator | vp | lp_mid | about 0.6 G | `ota_wr_wide` |
| second integrator | lp_mid | lp_out | 1 | `ota_wr_wide` |

Here lp_mid is the node between the two integrators. Each reader is held against the cell that
the design file draws it as: Gm1 and both integrators on the well-input `ota_wr_wide`, Gm2 on the
folded `ota_wr_s1`. The comparator's inputs are pf_out and lp_out. The comparator is not drawn, so
these nodes are held only against the OTAs above.

Each bound is read at the rows around the instance's own I_B: the row at or below it and the row
at or above it, the less favourable of the two, or the end row where I_B lies beyond the rows
(Gm2's 217 nA against `ota_wr_s1`'s 100 nA). A bound with no value at such a row makes the budget
fail, not pass. A bias at which the cell's rows do not ask the figure is passed over, and a cell
whose rows ask it at no bias fails: `ota_wr_plain` has no input or linear range of its own, so a
reader drawn as it fails.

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

### Levels and output ranges

Each node's swing rides on its DC level, which is not vref exactly. The part shifts each node by
the level at rest of the gainamp that sets it, from the DC element's column `dc_mv` of
`sizing/dc_element.fixture` (vn at the budget's G, the others at the second stage's G = 1): the
element's gate current times its resistance pulls the output from vref by −92 mV at tt_0 and
−236 mV at ss_0, and by 0.3 to 2 mV at 85 °C (study *The first gain stage's DC element*). It then
widens each end of the swing by vref's own spread, 15 mV either way (the design file's bound; the
vref generator is not drawn), and by 3 σ of the offsets along the node's chain of OTAs in
quadrature, from the sigma lines of `sizing/ota_offsets.fixture`: vn follows gainamp_g, vp
gainamp_1, pf_out gainamp_1 and Gm1, lp_mid gainamp_1 and the first integrator, lp_out both
integrators after gainamp_1.

Every node is also held against its driver's output range, from the range fixture at the rows
around the driver's I_B: vn and vp against `ota_wr_plain`'s (the gainamps), pf_out against Gm1's,
lp_mid and lp_out against the integrators'. These rows are `NODE CASE out_hi DRIVER` and
`NODE CASE out_lo DRIVER`.

### Fixtures

| fixture | contents | command |
|---|---|---|
| `sizing/photorec.fixture` | vph at 30 nA, 60 nA, 1.5 µA and 3 µA, ΔV_bg, pulse heights, sawtooth drops | `tclsh sizing/fit/photorec.tcl` |
| `sizing/ota_ranges.fixture` | icmr_lo, icmr_hi, linear range and output range of each drawn OTA cell at every corner and at the biases of its rows | `signoff run signoff/rx.toml`, then `tclsh sizing/fit/ota_ranges.tcl` |
| `sizing/dc_element.fixture` | k and peak fraction of the background ramp passed by the first gain stage, rising and falling, its corner and its output's level at rest, at every corner, G = 1 and 2, ramps of 10 and 1 ms | `signoff run signoff/rx.toml --only drc,lvs,pex`, then `tclsh sizing/fit/dc_element.tcl` |
| `sizing/ota_offsets.fixture` | each cell's offset σ at its row (the sigma lines) | `signoff run signoff/rx.toml`, then `tclsh sizing/fit/ota_offsets.tcl` |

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
and the wide cell's linear and output range at 100 nA. The output range rows read the output
range. The OTA figures below come from the spec run on the tree of 7474f81, the folded cell
without its tail devices.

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

### Result on the drawn cells

vref is the one free level of the window, so the part scans it: `budget-swings-scan FROM TO STEP
G` runs the budget at each vref and keeps the vref of the largest least margin. At 067d2cb, with
the fixtures of the signoff run at 8b54cf2:

    tclsh sizing/size.tcl budget-swings-scan 0.30 0.70 0.01 1   # vref = 0.58, margin -166.192 mV
    tclsh sizing/size.tcl budget-swings 0.58 1

The design file takes vref = 0.58 V and G = 1. The budget does not close:

| node | least margin | corner | case, side | reader and bound |
|---|---|---|---|---|
| vn | −50.1 mV | ss_85 | `bg_rise`, ceiling | Gm2, `ota_wr_s1` icmr_hi at 100 nA |
| vp | −127.4 mV | ss_85 | `bg_fall`, ceiling | Gm1, `ota_wr_wide` icmr_hi at 50 nA |
| pf_out | −166.2 mV | ss_85 | `bg_fall`, ceiling | Gm1, `ota_wr_wide` icmr_hi at 50 nA |
| lp_mid | −107.5 mV | ss_85 | `bg_fall`, ceiling | first integrator, `ota_wr_wide` icmr_hi at 10 nA |
| lp_out | −115.7 mV | ss_85 | `bg_fall`, ceiling | second integrator, `ota_wr_wide` icmr_hi at 10 nA |

At ss_85 the well-input cell's input ceiling lies 13.6 mV above vref = 0.58 V at 50 nA, and 45.8 mV
at 10 nA, while pf_out reaches 179.8 mV above it. The linear ranges now hold: the wide cell gives
238.8 mV at ss_85 and 10 nA against Gm1's 139 mV.

Three attempts are recorded, each at 067d2cb:

| attempt | command | best vref | least margin | row |
|---|---|---|---|---|
| the architecture's vref of 0.4 V | `budget-swings 0.4 1` | 0.40 V | −337.9 mV | pf_out `bg_rise` out_lo of Gm1 at ss_0 |
| the scan at G = 1 | `budget-swings-scan 0.30 0.70 0.01 1` | 0.58 V | −166.2 mV | pf_out `bg_fall` icmr_hi of Gm1 at ss_85 |
| the scan at G = 2 | `budget-swings-scan 0.30 0.70 0.01 2` | 0.59 V | −315.3 mV | pf_out `bg_fall` icmr_hi of Gm1 at ss_85 |

The same scan with every `dc_mv` of the DC element fixture set to 0, that is a DC element with no
level at rest (`budget::swings::rows` on such a copy, at 067d2cb), gives its best, −81.6 mV, at
vref = 0.49 V, on pf_out's `bg_rise` floor against Gm1's out_lo of 0.394 V at ss_85 and 50 nA.
So the window fails on two counts. The DC element's level at rest moves the splitter's outputs by
up to 236 mV at ss_0 and 92 mV at tt_0, which the 85 °C rows cannot share. And the well-input cell's
window at ss_85, from its out_lo of 0.394 V to its input ceiling of 0.594 V at 50 nA, is about
200 mV wide, while pf_out swings about 357 mV from its `bg_rise` floor to its `bg_fall` top,
before the spreads.

### What would close it

- The DC element's level at rest: a larger C2 with a smaller element current, or a second-stage
  element whose gate current does not cross its resistance (study *The first gain stage's DC
  element*, section Other elements), so that the outputs rest at vref at every corner.
- The window of Gm1 at 85 °C: the well-input cell's input ceiling and out_lo at ss_85 (pending
  rows `rx:spec:ota_wr_wide_icmr_hi` and `rx:spec:ota_wr_wide_out_lo`), or Gm1 at the least bias
  of its rows, which raises its ceiling by about 30 mV, with C_pf scaled to its gm.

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

rx_top is not built, so its instance count is counted from what is drawn. Each of the six OTA
instances (architecture, section 3.3) is counted in the netlist of the cell that the design file
draws it as: two `ota_wr_plain` (22 PSP instances each), three `ota_wr_wide` (23) and one
`ota_wr_s1` (21), 134 in all (`budget-ci-otas`). The bias block (30) and `photorec_ntap` (10) are
counted in their schematics, so the drawn part of rx_top holds 174 PSP instances. The comparator,
the servo and the gainamps' capacitors and DC elements are not counted yet; they can only add.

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

On the drawn cells, from `tclsh sizing/size.tcl budget-ci 174` at 067d2cb with the same fixture,
the total is 69.3 minutes, 9.3 over the limit, with bg_move at 15.7 minutes the largest line. Even
the offset search at 1 period a step leaves 61.1 minutes (`budget-ci-search 174 1`), 1.1 over, and
the cap at 1 period a step is 168 instances. The budget does not close, before the comparator and
the servo are counted. The levers are fewer PSP instances in rx_top (the bias block's outputs on
fewer devices, section Supply; the gainamps on the 21-instance folded cell), and a cheaper period
of the benches whose comparator toggles.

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
| Gm1 | `ota_wr_wide` | 47.1 nA, 47.1 nA | +1 | a follower, so pf_out sits at vref plus its offset (architecture, section 3.1, table) |
| Gm2 | `ota_wr_s1` | 217 nA, 217 nA | 0 | it drives C_pf's other plate, and C_pf blocks its DC (architecture, section 3: vn's DC does not reach pf_out) |
| first integrator | `ota_wr_wide` | 10 nA, 10 nA | −1 | followers in cascade, so lp_out carries both offsets (section 3.1, table) |
| second integrator | `ota_wr_wide` | 10 nA, 10 nA | −1 | as above |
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
and the instance's σ is 2.87 mV at tt_0, against 1.32 mV at I_B = I_S = 20 nA. The well-input
cell's inputs are its pair's wells, whose gm is about a quarter of the gate's, so its σ at the
input is the folded cell's terms, which are currents referred to the pair's gate gm, times the
gate gm over the cell's simulated gm (`sizing/ota_gm.fixture`).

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

On the drawn cells, from the budget report (`tclsh sizing/budget.tcl --report` at 067d2cb, which
runs the part with the design file's comparator pair of 160 µm² a side, its tail-imbalance trip
plan and the servo pair of 320 µm² a side), with `ota_offsets.fixture` from the signoff run at
8b54cf2:

| option | corner | \|mean\| + 3σ at vph | margin to 5 mV | margin to 3 mV |
|---|---|---|---|---|
| without the servo | tt_0 | 49.57 mV | −44.57 mV | −46.57 mV |
| without the servo | tt_85 | 48.02 mV | −43.02 mV | −45.02 mV |
| with the servo | tt_0 | 1.88 mV | +3.12 mV | +1.12 mV |
| with the servo | tt_85 | 2.21 mV | +2.79 mV | +0.79 mV |

Without the servo the budget misses by three times more than on the folded cell (16.58 mV at
tt_0 at 7474f81). `tclsh sizing/size.tcl budget-offset 160 80 1 1 320` at the same commit breaks
the σ down: the filters give 14.78 mV of σ at d at tt_0, each integrator on the well-input cell
8.89 mV of it, because the cell's simulated gm at 10 nA (29.7 nS at tt_0) is about a quarter of
its pair's gate gm, so every current error of its pair, sinks and mirror reaches the input four
times larger; the mean is −0.52 mV. The filters' matched area would have to grow 2 342 times at
tt_0 to reach 3 mV. With the servo the budget closes at both corners, by 0.79 mV at tt_85 against
3 mV, where the comparator's pair and the trip plan's currents set the σ. The offset budget
therefore rests on the servo, which is not drawn (plan:block:servo).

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

On the drawn cells (`tclsh sizing/size.tcl budget-hysteresis-imbalance 100n 10n 2.5n 160 320` at
067d2cb) the width closes by 1.18 mV (tt_0), 1.98 mV (tt_85) and 2.00 mV (ff_85), and the falling
trip with the servo by 0.96 mV (tt_0) and 1.98 mV (tt_85); without the servo it misses by 46.7 mV
at tt_0, because the filters' offset on the well-input cells is larger (section Offset).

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
change its DC current.

The bias block is drawn: its own supply current at ff_85, 39.6 nA of reference branches, comes
from its row `bias_supply` of the signoff run through `sizing/blocks.fixture` (`tclsh
sizing/fit/blocks.tcl`), and the photoreceptor's gate bias of one unit, 13.25 nA, is counted with
it. The currents that the bias block's outputs deliver are counted in the OTAs that take them.
The comparator and the servo are not drawn, so each is taken at its share with a margin of 0.
Their rows are therefore never met, and the budget cannot close until they have simulated figures.
The photoreceptor carries the photocurrent, which row 5 excludes.

### The choice it was run for

The instances, their cells and their currents come from `sizing/budget/design.tcl`, which every
budget part reads. Each drawn cell has its rule there: the pair's and sinks' units, how gm is
found, how the sinks are fed and the output sink's current.

| instance | cell | I_B at ff_85 | I_S | I_O |
|---|---|---|---|---|
| gainamp_g, gainamp_1 | `ota_wr_plain` | 8.83 nA (2/3 of the bias unit) | 2 I_B, 17.7 nA | 8 I_B, 70.7 nA |
| Gm1 | `ota_wr_wide` | 47.1 nA, for 100 nS | I_B | none |
| Gm2 | `ota_wr_s1` | 217.2 nA, for 2 µS | I_B | none |
| first and second integrator | `ota_wr_wide` | 10 nA, the least of the cell's rows | max(I_B, 10 nA) | none |

Gm1 and Gm2 take the I_B that gives their transconductance at ff_85, where UT is largest. The
folded cell's gm is a pair side's current at I_B/2 times the P `ml` unit's gm/I from
`weakinv::gm_over_i` (Sizing, section gm/I out of weak inversion), over D; for Gm2's 2 µS that
gives 217.2 nA, against 160.6 nA by the weak-inversion law. Note that this model reads the `ml`
pair's gm at ff_85 and 50 nA a side 1.3 times higher than the gm bench does (Sizing, section
Folded OTA), so Gm2's 217 nA is too small by about that much, and it lies above the rows' 100 nA.
The well-input cell's gm is no unit fit's, because its input is the well, so it is read from its
gm bench on the extracted cell at the biases of its rows (`sizing/ota_gm.fixture`, `tclsh
sizing/fit/ota_gm.tcl`), as a power law between the two rows around I_B: at ff_85 it gives
24.9 nS at 10 nA and 105.4 nS at 50 nA (signoff run at 8b54cf2), so 100 nS takes 47.1 nA. A gm outside the simulated
biases fails. Each gainamp's I_B keeps its 3 I_S + 2 I_O = 22 I_B within the gainamp's 200 nA.

The design file also holds each instance's floors by the 20-times rule at ff_85
(`budget::design::floors`): a pair side must carry 20 times its unit's current at V_GS = 0 (P `ml`
1.71 nA of I_B, and P `cp` for the plain cell), and every sink and output sink 20 times the `nl`
unit's, 7.60 nA (`tclsh sizing/size.tcl unit-floor p ml` and `unit-floor n nl`). Every part that
reads the currents fails on an instance below a floor. The choice meets them, the least sink
(10 nA) by 1.3 times.

### Result

From `tclsh sizing/size.tcl budget-supply` at 067d2cb, with `ota_supply.fixture` from 9f4bc58 and
`blocks.fixture` from the signoff run at 8b54cf2:

| block | instances, I_B / I_S | current at ff_85 | share | margin |
|---|---|---|---|---|
| bias | its own 39.6 nA and the photoreceptor's 13.25 nA | 52.9 nA | 300 nA | +247.1 nA |
| gainamp, each | `ota_wr_plain` at 8.83 / 17.7 nA, I_O 70.7 nA | 195.0 nA | 200 nA | +5.0 nA |
| phase_filter | Gm1 `ota_wr_wide` at 47.1 / 47.1 nA, Gm2 `ota_wr_s1` at 217.2 / 217.2 nA | 779.1 nA | 450 nA | −329.1 nA |
| lowpass | two `ota_wr_wide` at 10 / 10 nA | 60.5 nA | 150 nA | +89.5 nA |
| comparator | not drawn | (350 nA) | 350 nA | 0 |
| servo | not drawn | (100 nA) | 100 nA | 0 |
| sum | | 1 732.5 nA | 2 700 nA | +967.5 nA |

The budget does not close, on the phase filter alone. Gm2 draws 638.4 nA and Gm1 140.7 nA: the
well-input cell gives about 2.1 nS a nA at 47 nA, where the folded `ml` pair gives about 12 nS a
nA at its 8 nA, so Gm1 alone now takes about a third of the share (it took 30.3 nA on
`ota_wr_s1`). The sum closes with 967.5 nA against the architecture's 2.7 µA and 1 267.5 nA
against the specification's 3 µA, so a larger share for the phase filter is available from it.
Other levers are a Gm2 on a weak-inversion pair (a `wi` pair carries 2 µS nearer the weak-inversion
current), a smaller Gm1 with C_pf scaled to it, and sinks below I_B for Gm2 (the folded cell needs
I_S above I_B/2 only).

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
the three OTA cells, `photorec_ntap` and the bias block, with each cell's bounding box from its
GDS. Its generator
reads the report of a signoff run, and fails where a cell's figure is missing or signoff's area is
not the bounding box:

    signoff run signoff/rx.toml
    tclsh sizing/fit/areas.tcl          # reads build/signoff/rx/report.json and build/gds, rewrites sizing/areas.fixture

From the run at 8b54cf2, `ota_wr_s1` is 4 861.44 µm² (258.45 × 18.81 µm), `ota_wr_wide`
5 148.86 µm² (273.73 × 18.81 µm), `ota_wr_plain` 9 220.85 µm² (362.17 × 25.46 µm),
`photorec_ntap` 1 173.65 µm² (40.78 × 28.78 µm) and `bias` 7 246.60 µm² (308.76 × 23.47 µm).

Each block is estimated as follows:

| block | estimate |
|---|---|
| gainamp, each | one `ota_wr_plain`, measured, and a C1:C2 array of 2:2 units |
| phase_filter | Gm1 as `ota_wr_wide` and Gm2 as `ota_wr_s1`, measured, and C_pf as one array of 21 units |
| lowpass | two `ota_wr_wide`, measured, and both integrators' capacitors in one 6:6 array |
| bias, photorec | drawn whole, measured |
| comparator, servo | no parts yet, so each is taken at its share with a margin of 0 |

The capacitor values come from the design file. C_pf is Gm1/(2π f0) at f0 = 5 kHz, 3.18 pF, and
each integrator is its own gm at ff_85 over 2π f0, 0.79 pF for the well-input cell's 24.9 nS at
10 nA, 6 units. Each is rounded up to whole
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

From `tclsh sizing/size.tcl budget-area` at 067d2cb, with the fixture from the signoff run at
8b54cf2:

| block | area | share | margin |
|---|---|---|---|
| bias | 7 247 µm², drawn | 5 000 µm² | −2 247 µm² |
| photorec | 1 174 µm², drawn | 1 000 µm² | −174 µm² |
| gainamp, each | 11 953 µm² (9 221 + 2 732) | 4 000 µm² | −7 953 µm² |
| phase_filter | 17 630 µm² (5 149 + 4 861 + 7 620) | 9 000 µm² | −8 630 µm² |
| lowpass | 15 398 µm² (2 × 5 149 + 5 100) | 12 000 µm² | −3 398 µm² |
| comparator | (4 500 µm²) | 4 500 µm² | 0 |
| servo | (6 000 µm²) | 6 000 µm² | 0 |
| sum, before rings and routing | 75 854 µm² | 60 000 µm² | −15 854 µm² |

The budget does not close. The six OTA cells take 38 750 µm², the capacitors 18 184 µm². The plain
cell, at 9 221 µm² with its compensation capacitor, is the largest cell, and the phase filter the
largest block. Two alternatives were run at 067d2cb with the same fixture
(`budget::area::rows` on a changed design): the gainamps on `ota_wr_s1` give 67 135 µm², and every
OTA cell at the architecture's 2 500 µm² gives 52 104 µm², so the sum closes only if the OTA cells
reach their share. The levers are the OTA cells' own (an `nl` unit drawn with its gate along y,
which sets the folded cells' width, plan:area:ota_wr), the bias block's (plan:area:bias), and the
offset servo, which lets the filters shed their matching area (architecture, section 3.2).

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

On the drawn cells, in the report made by `tclsh sizing/budget.tcl --report` at 067d2cb (vref
0.58 V, G = 1; Gm1 and the integrators on `ota_wr_wide`, the gainamps on `ota_wr_plain`, Gm2 on
`ota_wr_s1`), only the window closes:

| budget | worst row | margin |
|---|---|---|
| swings | pf_out's `bg_fall` top against Gm1's input ceiling at ss_85 | −166.2 mV |
| CI cost | the instance cap against the 174 drawn instances | −37 instances (−9.3 min) |
| supply | the phase filter's share | −329.1 nA |
| area | the sum | −15 854 µm² |
| offset | without the servo, 3 mV at tt_0 | −46.6 mV (with the servo +0.79 mV at tt_85) |
| hysteresis | the falling trip without the servo at tt_0 | −46.7 mV (width +1.18 mV, falling with the servo +0.96 mV) |
| window | V+ below the weakest pulse at ss_0 | +1.49 mV |

Rows 1, 3 and 4 of the specification do not close together on paper: the swings and the area, CI
cost and supply budgets stay open, each with its levers in its section and its row in the pending
list.
