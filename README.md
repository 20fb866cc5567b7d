# mudlark-tiles

A Magic Tcl library of analog layout primitives for IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`,
`sg13_lv_pmos`, `cap_cmim`), and the first block drawn with it: an adaptive pulsed-light receiver
for optical slot and hole detectors (log photoreceptor, weak-inversion OTA-C phase and lowpass
filters, comparator with mirror-ratio hysteresis). Everything is Tcl, SPICE and Make: Magic
scripts draw, tclsh sizes and tests, ngspice simulates, `signoff` signs off.

## What it needs
- Magic (8.3.573 or newer) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- netgen, KLayout, ngspice (with the kit's OSDI models), OpenVAF (for the Verilog-A view, later)
- tclsh with tcltest
- `signoff`, the project's sign-off command (on the machine's PATH). Its last line is the verdict:
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means all that fails is on `signoff/pending`.

## Commands
On a fresh machine, from the project's root:

    make          # the main job: draws every cell, writes GDS and netlists, runs `signoff run signoff/rx.toml`
    make test     # the tests: draws the cells, runs the tcltest suites, the layout checks and one
                  # sign-off run; prints signoff/pending and tests/misses and ends with `N passed, N failed`

`make layout` draws only; `make check-layout` runs our own layout checks (`checks/*.tcl` and
`checks/*.py`, see Layout checks) on every cell that `make layout` drew, as its log names them,
and fails if any check fails; `make test` counts it as one item. `make clean` removes `build/`.
`make ci-budget` times five transients of each kind of bench (the OTA's and the step-limit study's
stand-ins of the receiver's benches) at its step limit on the extracted cells and writes their
cost per simulated period and PSP instance to `sizing/ci_cost.fixture`. CI runs `.ci/run`, which
installs what is missing (Debian packages, and KLayout's Python module from PyPI for the
latch-up check) and calls `make test`.

## Library
- `lib/units.tcl`: the unit table, one finger a unit, so each unit is one simulated instance, and
  the capacitor unit, one `cap_cmim` of 10 x 10 um (151.6 fF in the kit's model). A unit may be
  limited to one type (`types n`); a tiling or leaf of the other type stops with an error.

  | unit | W/L (um) | types | for |
  |---|---|---|---|
  | `wi` | 16/5 | n, p | weak-inversion matching (80 um2) |
  | `ml` | 4/20 | n, p | long-L mirrors and pairs (80 um2) |
  | `nl` | 0.5/50 | n | N devices at a few nA: 0.38 nA at V_GS = 0 at ff_85, so 7.6 nA meets the 20-times rule |
  | `cn` | 8/4 | n | N cascodes over `nl` sinks, 200 times `nl`'s W/L |
  | `cp` | 1/5 | p | P cascodes, `ml`'s W/L with a quarter of its drain; small P devices whose matching counts little (`ota_wr_plain`'s pair and mirror, bias diodes) |
  | `lg` | 20/1 | n | the photoreceptor's log element from 10 nA to 15 µA (398 nA at V_GS = 0 at ff_85) |
  | `pl` | 0.4/40 | p | the bias reference's triode device and its gate diode, in moderate inversion at about 10 nA |
  | `vl` | 0.5/200 | n | a trip-mirror candidate of a third of `nl`'s current at V_GS = 0 (0.13 nA at ff_85); not chosen (`doc/studies/trip_plan.md`) |
- `lib/draw.tcl`: leaf cells `nmos_u_UNIT`, `pmos_u_UNIT` painted by hand (box, paint, label) with
  source, drain, gate and body contacts, ports on metal1, the P unit in its n-well with its tie;
  an N unit whose diffusion would reach farther than LU.b's 20 um from its tap above (`lg`: 20 um
  of diffusion and 0.58 um to the tap, 20.58 um by the drawn dimensions) gets a second tap below it, strapped to `b` in the leaf and, in a row, one strip contacted to
  every column on the body net;
  the tilers `tiles::mirror CELL TYPE UNIT RATIO ?ROWS?` (ratio as unit counts, first the
  diode-connected input; one dummy at each end of every row, tied off) and
  `tiles::ccpair CELL TYPE UNIT N ?ROWS?` (ABBA in one row, ABBA over BAAB in two), both drawn by
  `tiles::draw_plan CELL PLAN`. Each returns its bounding box and ports, each port's labelled
  rectangle and layer (`pins`), its tracks and spines, and writes `build/spice/CELL.spice` from the
  same parameters.
- `tiles::plan TYPE UNIT PLACEMENT NETS DUMMY PORTS` (in `lib/place.tcl`): a tiling given slot by
  slot, for rows that the two tilers cannot express. Each row is a list of slots that starts and
  ends with `D`; each device has its nets `{d g s b}`. A row's tap strap is tied to its dummies, so
  every device's body must be the dummy net. For example, the N sinks of `ota_wr` and their diode:

      tiles::plan n nl {{D 0 1 2 D}} \
          {{fa ibn vss vss} {ibn ibn vss vss} {fb ibn vss vss}} vss {ibn fa fb vss}
- `tiles::ring CELL TYPE BOX ?-pitch P? ?-space S?`: a closed guard ring around `BOX`
  `{x0 y0 x1 y1}` (um). `ptap` is p+ tap in the substrate, tied to `vss`; `ntap` is n+ tap in an
  n-well of its own, tied to `vdd`. The ring is a 0.30 um band of tap diffusion under a Metal1
  strap of the same width, with a contact on its centre line at each corner and every `P`
  (0.50 um; at least 0.34 um, one 0.16 um cut and the 0.18 um space), and its sides are grown to
  whole pitches. `S` runs from the box to the ring's diffusion (ptap, 0.50 um) or to its n-well
  (ntap, 1.80 um, so that it clears a well of another net by NW.b1). The strap carries the port.
  A ring is a tie, so its netlist holds no device. `tiles::ring_around CELL TYPE TILING ?options?`
  places what a tiler returned as instance `core`, draws the ring around its bbox, labels its
  ports again in the new cell and writes the tiling's netlist with one instance of it. Where the
  tiling has the ring's net as a port, the port's metal2 track goes on to the ring and drops
  onto its strap, because an n-well ring reaches its net through no substrate.
- Ring samples (`lib/cells.tcl`), each named after its tiling and its ring's type, which is how
  `checks/rings.tcl` knows the ring a cell asks for. `nmir14_x1_ptap` holds the substrate at vss
  around the N mirror, and its ring is joined to the mirror's vss track. `ppair_x2_ntap`
  puts an n-well ring at vdd around the P pair: the pair's n-well is its body `b` (the tail node
  in `ota_wr`), so a ring at vdd cannot share it, and a well ring of its own collects the
  electrons that diffuse through the substrate (photo-generated in the receiver, or injected by
  N devices) before the pair's well junction takes them into the tail.
- `lib/cap.tcl`: the leaf `cmim_u`, one capacitor unit painted by hand: the MIM with its Vmim cuts
  under a TopMetal1 pad (the top plate, port `top`), Metal5 0.6 um around it (the bottom plate)
  and a Metal5 tab below it as its strap (port `bot`). The tiler
  `tiles::caparray CELL NAMES RATIOS ?-top NET? ?-dummy NET? ?-rows N?` draws a common-centroid
  array of such units for the named capacitors, with their unit counts, inside a complete ring of
  dummy units. Every capacitor shares the top plate net (`top` by default), and each capacitor's
  bottom plate is the port of its name, so the shared plate is the node that a ratio is seen
  from, such as the gain stage's summing node. The placement is `tiles::caparray_plan` in
  `lib/place.tcl`: point-symmetric about the array's centre, so at most one count may be odd.
  For example, the gain stage's 1:4 sample:

      tiles::caparray caparray_14 {a b} {2 8}    ;# ports top a b vss, 4 x 7 units on a 13 um grid

  A dummy unit is a unit whose two plates are both on the dummy net (`vss` unless `-dummy` names
  another, which may be one of the capacitors). It is drawn as a TopMetal1 tongue from its pad
  down over its own Metal5 tab, joined to it by one TopVia1. The units sit on a grid of 13 um in
  both directions (the MIMs' lower-left corners), and the ring is the grid's outer rows and
  columns.
- `lib/place.tcl`: the placement logic (pure Tcl), `lib/spice.tcl`: the netlists,
  `lib/cells.tcl`: the cells that `make layout` draws and `signoff/rx.toml` lists.

Routing of a tiling: sources and drains drop in metal1 to metal2 tracks under the row, gates rise
in metal2 to metal3 tracks over it, and a net with more than one track is joined by a metal4 spine
left of the rows. Ports are labelled on those tracks.

Routing of a capacitor array: each unit's tab drops through a Via4 and a metal4 stub to a metal3
track of its bottom plate's net under its own row of plates, where the plates shield the tracks
from the top plates, and metal4 spines left of the array join a net's tracks. The capacitor units'
top plates are one TopMetal1 mesh. Every unit has a strap on each of its four sides, to its
neighbour or halfway to the dummy beside it, so that every unit has the same TopMetal1 over its own
bottom plate's edge. The mesh drops through a TopVia1 and a Via4 in the channel under the top dummy
row, from a unit of the capacitor with the most units, to a track of its own under that row. Ports
are labelled on metal3 at the right-hand end of each net's lowest track.

## Blocks
Each block has a hand-written schematic `blocks/NAME/NAME.spice`, the reference for LVS, and a
layout script `blocks/NAME/NAME.tcl` that defines `NAME::build`; `lib/cells.tcl` sources every
block script, so `make layout` draws the blocks after the library's cells.

`ota_wr` draws `ota_wr_s1`, the folded-cascode OTA in which only P devices mirror signal, from
five tilings in the schematic's slot order, one for each unit and well: the P mirror's lower
devices (`ml`), its cascodes (`cp`), the pair in its own well at the tail node (`ml`), the N sinks
and their diode (`nl`) and the N cascodes (`cn`). The sinks' long row lies at the bottom; over it,
from the left, the P tilings, the N cascodes and the pair, whose n-well keeps at least 2 um from
the wells at vdd (NW.b1 is 1.8 um). The block is routed over the tilings on metal4 and metal5
only: a metal4 vertical rises from a via stack on each tiling's track, clear of the tilings'
metal4 spines, and where the tracks of one net share no x, a metal5 bus joins the verticals. The
seven ports (`inp inn out ib ibn vdd vss`) are labelled on metal4 in the top cell. `ib` is the
tail node and `ibn` the sinks' diode: each takes its current from a P mirror output of the bias
block, so bias reaches the OTAs through P devices only. Its benches are `benches/ota_wr_*.spice`
and its rows `signoff/ota.toml`; `doc/ota_wr.md` holds its figures and how each N device meets
the 20-times rule.

The same script draws two variants. `ota_wr_wide`, for Gm1 and the first integrator, takes its
inputs on the pair's n-wells: each input device lies in a one-device tiling in the well of its
input, with both gates at the fold node, which widens the linear range by the well's slope factor
with no device under the inputs. `ota_wr_plain`, for the splitter's two drivers, follows the folded
stage (pair and mirror of `cp` units) with a P common-source output over an `nl` sink fed at an
eighth port `io`, compensated by one `cap_cmim` of 14.16 um from the output to the cascode's
source, drawn as a tiling of its own.

`photorec` draws `photorec_ntap`, the N-MOS source-connected log receptor: the `lg` log element
(drain vdd, source `ph`, gate `ib`), the `cp` diode that holds its gate one V_SG below vdd, and two
`wi` P units that hold the gate against the element's gate capacitance, each in a tiling of its
own, routed as `photorec_core` and placed by `tiles::ring_around` in an n-well ring at vdd. The
bias block draws I_b = 10 nA out of `ib` through an `nl` output of its N mirror. Its benches are
`benches/photorec_*.spice` and its rows `signoff/photorec.toml`; `doc/photorec.md` holds its
figures, the N-MOS rule device by device and the crossings.

`bias` draws `bias`, the receiver's MOS-only current reference of about 10 nA: Oguey and Vittoz's
kind turned upside down, so that its weak-inversion pair (`ml`, K = 4) and its triode device and
gate diode (`pl`) are P devices and the nl mirror that makes its three branches equal sits under
`cn` cascodes. A capacitor start-up (one `cap_cmim`) drives the mirror's gate until the core
charges it. The outputs are `ml` units on the pair's gate, one unit of I_ref each into `ib`, `ibn`
and `io`, and an `nl` unit on the mirror's gate that draws I_ref out of `iph`, the
photoreceptor's `ib`. The table of every consumer's output, in units of I_ref at ff_85, is in
`blocks/bias/bias.tcl`, and `tests/bias.test` holds it against `sizing/choice.tcl`. Six tilings
are placed by its own floorplan and routed by the OTA's router. Its benches are
`benches/bias_*.spice` and its rows `signoff/bias.toml`; `doc/bias.md` holds its design, the
N-MOS rule device by device, its figures at six corners and the crossings.

`buffer` draws `buffer_s1`, two inverters in series (N `cn`, P `cp`) from an N and a P tiling
joined by metal4 verticals. It is a study cell, not a block of the receiver: the output stage of
the comparator stand-in in the step-limit study (`doc/studies/step_limit.md`).

## Sizing
The sizing code is tclsh in `sizing/`. `sizing/size.tcl` is the front end, and it sources every
other `sizing/*.tcl`, each of which registers its commands with `size::command`:

    tclsh sizing/size.tcl COMMAND ARGS...     # e.g. gm-pair 20n 1.2047 23.5382m  ->  gm = 3.52653e-07

Arguments are SPICE numbers, except a unit's device type and name (`n nl`), and each figure
prints as a `name = value` line, in mV, dB or degrees where the name ends in `_mv`, `_db` or
`_deg` and in SI units otherwise. A bad argument prints one
line to stderr and exits 1.

- `sizing/weakinv.tcl`: gm of a device and of a pair, the capacitor for an f0 less the node's
  parasitics, the wide-range OTA's linear range with degeneration D, the offset σ of an `ota_wr`
  instance, and the comparator's trips from its two mirror ratios (the weak-inversion law, the
  same with the trip mirrors' own current, from a unit's fits, and strong inversion) or from a
  tail imbalance, and a unit's leakage floor.

`sizing/units.fixture` holds n and I0 of the nine unit devices (N and P `wi` and `ml`, N `nl`,
`cn`, `lg` and `vl`, P `cp` and `pl`) at
the six corners, fitted over 1 to 10 nA at |V_DS| = 0.3 V. A second block of lines, each led by
`low`, holds the same fit over 0.1 to 1 nA and the simulated drain current at V_GS = 0 (id0). It
is generated, and after a change of the kit or of `sizing/fit/units.spice` it is regenerated with

    tclsh sizing/fit/units.tcl      # runs ngspice in build/fit_units/CORNER, rewrites sizing/units.fixture

`weakinv::unit_fit CORNER TYPE UNIT` reads the fit over 1 to 10 nA and `weakinv::unit_low CORNER
TYPE UNIT` the `low` line. `nl` is an N unit only, so `p nl` fails. `unit-floor TYPE UNIT` prints
the unit's id0 at ff_85 and the least current that is 20 times it, which every N device that is
not a driven cascode or a switch must carry, and `unit-floor-check TYPE UNIT I` fails a current
below that floor:

    tclsh sizing/size.tcl unit-floor n nl     # ileak_ff85 = 3.7987e-10, floor_20x = 7.5974e-09

The `nl` unit is in moderate inversion above about 1 nA, so only its `low` fit is a weak-inversion
fit. The formulas, worked examples and their checks against simulation are in `doc/sizing.md`.

The phase commands are in `sizing/phase.tcl`, and `doc/sizing_phase.md` gives their formulas and their check against
`benches/study_phase_filter.spice`:

| command | prints |
|---|---|
| `allpass-lowpass-identity` | the largest difference between the allpass and the second-order lowpass, both with their knee at 1 kHz, over 1 Hz to 1 MHz, and its frequency; `allpass-lowpass-identity-at F0` puts the knee at F0 |
| `phase-filter R2_OVER_R1` | the reference thesis's phase filter: `alpha`, the gain above the knee, and the largest deviation from the allpass with its knee at 1/(R1 C), with its f/f0, over f/f0 = 0.001 to 1000 |
| `phase-filter-gm GM1_OVER_GM2 ASYMMETRY CP_OVER_CPF F_TOP_OVER_F0` | the same figures for the receiver's phase filter, over f/f0 = 0.001 to `F_TOP_OVER_F0` |
| `lowpass ORDER F0 F` | gain and phase at F of a first- or second-order lowpass (coincident poles) with knee F0 |

The arguments of `phase-filter-gm` are Gm1/Gm2 (at least 0 and below 1/ASYMMETRY), the splitter's
asymmetry as vp's gain over vn's (1.122 when vn is 1 dB low), pf_out's capacitance outside C_pf
over C_pf (at least 0), and the top of the searched band over the knee f0 = Gm1/(2π C_pf)
(0.001 to 1000). For example, row 2's band ends at f/f0 = 0.2 for a knee of 5 kHz:

    tclsh sizing/size.tcl phase-filter-gm 0.05 1 0.1 0.2    ;# deviation_deg = -1.09102 at f/f0 = 0.2

### Budget
The receiver's budgets (architecture, section 7) are parts in `sizing/budget/`, which the front
end does not source; a small module `sizing/budget_NAME.tcl` registers each part's commands. Every
part returns rows `{budget item corner figure bound margin unit source}`, and reads its inputs from
generated fixtures in `sizing/`, each rewritten by its generator in `sizing/fit/`:

| part | commands | fixtures and generators |
|---|---|---|
| swings | `budget-swings VREF G`, `budget-swings-scan FROM TO STEP G` (the vref of the largest least margin) | `photorec.fixture` (`tclsh sizing/fit/photorec.tcl`), `ota_ranges.fixture` (`tclsh sizing/fit/ota_ranges.tcl` after `signoff run signoff/rx.toml`), `dc_element.fixture` (`tclsh sizing/fit/dc_element.tcl` after `signoff run signoff/rx.toml --only drc,lvs,pex`, `benches/study_dc_element.spice`), the sigma lines of `ota_offsets.fixture` |
| offset | `budget-offset A_CMP_PAIR_UM2 A_TRIP_UNIT_UM2 RISE_OUT RISE_DIODE A_SERVO_UM2`, `budget-offset-check` | `ota_offsets.fixture` (`tclsh sizing/fit/ota_offsets.tcl` after the same spec run) |
| hysteresis | `budget-hysteresis IB RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE SERIES A_CMP_PAIR_UM2 A_SERVO_UM2`, `budget-hysteresis-units TYPE UNIT` and the same, `budget-hysteresis-imbalance IB I_FIXED I_STEERED A_CMP_PAIR_UM2 A_SERVO_UM2` | `decision_noise.fixture` (`tclsh sizing/fit/decision_noise.tcl`, `benches/study_decision_noise.spice`) |
| window | `budget-window VPLUS_MV VMINUS_MV OFFSET_MV`, `budget-window-plan`, `budget-window-check` | `window.fixture` (`tclsh sizing/fit/window.tcl`, `benches/study_window.spice`) |
| supply | `budget-supply` | `ota_supply.fixture` (`tclsh sizing/fit/ota_supply.tcl`), `blocks.fixture` (the bias block's own supply; `tclsh sizing/fit/blocks.tcl` after `signoff run signoff/rx.toml`) |
| area | `budget-area`, `budget-area-check` | `areas.fixture` (`tclsh sizing/fit/areas.tcl` after `signoff run signoff/rx.toml`; the OTA cells, the bias block and the photoreceptor as drawn) |
| CI cost | `budget-ci INSTANCES`, `budget-ci-check INSTANCES`, `budget-ci-search INSTANCES PERIODS_A_STEP`, `budget-ci-otas` | `ci_cost.fixture` (`make ci-budget`), timed at the step limits of `benches/step_limits.spice`, which `tclsh sizing/fit/step_limit.tcl` writes with `step_limit.fixture` |

The choice the budgets are run for (vref, G, the cell of each OTA instance, bias currents,
capacitors, the servo and the trip plan) is written by hand in `sizing/budget/design.tcl`, each
value with its source; the well-input cell's gm, which sets Gm1's bias and the integrators'
capacitors, comes from `ota_gm.fixture` (`tclsh sizing/fit/ota_gm.tcl` after `signoff run
signoff/rx.toml`). `tclsh sizing/budget.tcl --report` gathers every part into `doc/budget.md`
(generated), and `--choice` writes the choice with the budgets that constrain it to
`sizing/choice.tcl` (generated). A part that is missing or fails is reported so, never as met.
`doc/budget_notes.md` explains each part, its inputs, its results and its checks.

## Layout checks
`signoff` judges DRC, LVS and extraction but neither dummies nor rings, and the kit's KLayout deck
flags under LU.b only an N+Activ shape that no substrate tie's 20 um reach touches, so these
checks are ours. The dummy and ring checks are Magic scripts run as
`magic -dnull -noconsole -rcfile <kit rc> checks/NAME.tcl CELL ...`, where a CELL is a name in
`build/mag` or a path ending in `.mag`; the latch-up check is KLayout Python, run as
`$PYTHON_EXE checks/latchup.py CELL ...` on `build/gds` or a path ending in `.gds`. Each prints one
line a failure, naming the cell and the place in the cell's um, and a summary line, and exits
non-zero on any failure. A layout it cannot read fails: for the Magic checks a missing file, a
subcell that no file holds, a garbled line or another kit; for the latch-up check a missing or
garbled file or one without the named cell.

`checks/dummies.tcl` flattens each cell, lets Magic extract its devices and connectivity, and reads
nothing but that geometry:

- A row is a line of MOS devices of one model and size whose channels start at the same y. It ends
  where the next device lies more than 1.5 times the line's smallest pitch away, and it holds at least
  two devices. The device at each end of every row must be a dummy: gate and both diffusions on its
  body's net, which the tilers tie to the row's rail.
- A capacitor array is a group of two or more `cap_cmim` units of one size on one grid, each within
  1.5 pitches of a neighbour in x and in y. Every unit must lie on the grid (within 0.005 um), and
  every border position of the grid must hold a dummy unit, its Metal5 bottom plate and its mimcap top
  plate on one net. `tiles::caparray` is to draw its dummy ring from the same units as the array.
- A cell with no row and no array is reported as a leaf and passes. A missing file, an unknown cell,
  a used cell with no file, a layout of another kit or a line Magic cannot read fails.

It does not look at the devices inside a row or an array (their order, centroid or nets), at the
net a dummy is tied to beyond its own body, at whether the ring's units share one net, at a device
alone on its line or a capacitor alone, or at anything signoff checks.

`checks/rings.tcl` flattens each cell in Magic and takes every connected piece of ptap or ntap
diffusion that is not a plain rectangle for a guard ring (a row's tap bar is a rectangle). A ring
must be one closed rectangular loop, so a gap of one grid step fails. Metal1 must cover its
diffusion wholly, and neighbouring contacts may lie at most 0.50 um apart, measured along the
ring's centre line. A cell whose name ends in `_ptap` or `_ntap` asks for a ring of that
diffusion: it must hold one, no ring of the other kind, and every transistor must lie inside it.
Other cells without a ring are reported and pass. `-dir DIR` before the cells reads names from
another folder. Each failure names the cell and the place in the cell's um. For
example, the planted fault `tests/faults/ring_segment.patch` erases the top side of
`nmir14_x1_ptap`'s ring, and the check then prints (`signoff run signoff/rx.toml --only faults`
at f2005ae)

    rings: FAIL nmir14_x1_ptap: ptap ring is open, no diffusion from (-4.615, 18.245) to (150.585, 18.245)

The check does not look at the kit's rules (enclosures, spaces, wells: signoff's drc), at the
ring's net or whether its strap reaches the rest of the circuit (lvs), or at the size of the
contact cuts. In a cell whose name asks for no ring, it judges neither the ring's diffusion nor
what the ring encloses, and a ring cut into straight pieces there reads as tap bars and is not
seen. A closed loop that is not rectangular is reported as a failure but not measured.

`checks/latchup.py` judges LU.b, the most space from any part of N+Activ in the p-well to a
substrate tie, at every part: it takes the kit deck's layers (N+Activ is Activ without pSD or
nSD:block, a tie is Activ with pSD, both outside NWell and PWell:block) and the limit from the
kit's `sg13g2_tech_default.json`, grows each tie by that limit and fails a cell with any part of
N+Activ left outside, naming each part's centre. For every cell it gives the farthest distance
from its N+Activ to a tie, to the next whole nm. The reach is a 256-sided polygon inscribed in the
circle, so a distance along x or y is exact and one along a diagonal reads at most 1.5 nm long,
never short; a tie that is no box grows by KLayout's Minkowski sum with the same polygon. N+Activ
with no tie in the cell fails; a cell without N+Activ passes. `-dir DIR` reads names from another
folder; a GDS whose database unit is not 0.001 um, and a kit file without a positive `LU_b`,
fail. The planted fault
`tests/faults/bottom_tap_removed.patch` draws the `lg` unit without its bottom tap, and the check
then fails `nmos_u_lg` and the photoreceptor's cells (`make check-layout` on a copy at 9a5c131
with the patch applied):

    latchup: FAIL nmos_u_lg: N+Activ 20.580 um from a substrate tie, past LU.b's 20.000 um: 1 part at (0.880, 0.290)

It looks at the cell alone, so a tie that the level above would add is not seen, and at nothing
else of latch-up: LU.a (P+Activ in an n-well to an n-well tie) and the ties' reach beyond their
contacts (LU.c to LU.d1) stand in the kit's `sg13g2_maximal.drc`.

## Sign-off
`signoff/rx.toml` includes the locked specification `signoff/rx.limits.toml` (a copy of the
project's lock, made with `rsync -rl --exclude pending ../shared/lock/ .` and compared by
`signoff run`). `signoff/pending` lists every row, cell, bench, fault and view not met or not
built yet, with its reason; `tests/misses` lists failing test cases kept in.

`signoff/crossings.toml` adds the crossing corners (ff_85 at 1.08 V, the capacitors at wcs and bcs
against ff_85 and ss_0, sf_0 and fs_85) to the specification's six. It is run by hand, bench by
bench, once for each block before its corners count as closed:
`signoff sim signoff/crossings.toml BENCH --corner NAME`.

## Documents
Everything written about the design is in `doc/`:

| file | what it holds |
|---|---|
| `doc/design_review.rst` | the design review's table: each finding, its severity, its fix and the test, row or run that covers it |
| `doc/characterisation.md` | the sample cells' figures at the corners, under mismatch and at the crossings |
| `doc/ota_wr.md` | the folded wide-range OTA: circuit, the N-MOS rule device by device, layout, benches, figures against the hand values, and where it misses |
| `doc/photorec.md` | the log receptor: circuit and gate bias, the N-MOS rule device by device, layout and ring, benches and rows, figures at the six corners and the crossings, supply and area |
| `doc/bias.md` | the current reference: its kind and hand formula, start-up, outputs and their table, the N-MOS rule device by device, layout, benches and rows, figures at the six corners against the hand values, the crossings, supply and area |
| `doc/sizing.md` | the sizing code's formulas with worked examples, the n and I0 fixture, and each formula's check against simulation |
| `doc/ci-budget.md` | the simulation cost of one pulse period per PSP instance for each kind of bench, at its step limit, against the CI budget |
| `doc/blocks.md` | rules for the blocks not built yet |
| `doc/sizing_phase.md` | the phase sizing code: the allpass, the phase filter and the lowpass, worked examples, and its check against an AC simulation |
| `doc/budget.md` | the budget report, generated by `tclsh sizing/budget.tcl --report`: every budget's status, worst row and margin, and the fixtures it read |
| `doc/budget_notes.md` | how each budget is computed, its inputs, results and checks, with the runs that made them |
| `doc/studies/` | simulation studies behind the review's findings, each naming its deck, commit and command |
