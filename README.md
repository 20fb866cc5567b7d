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

`make layout` draws only; `make check-layout` runs our own layout checks (`checks/*.tcl`, see
Layout checks) on every cell that `make layout` drew and fails if any check fails; `make test`
counts it as one item. `make clean` removes `build/`. `make ci-budget` times one transient of the
extracted `ota_wr_s1` and prints its cost per simulated period and PSP instance. CI runs `.ci/run`,
which installs what is missing and calls `make test`.

## Library
- `lib/units.tcl`: the unit table (`wi`: W/L 16/5 um, weak-inversion matching unit; `ml`: 4/20 um,
  long-L mirror unit; 80 um2 each, one finger, so each unit is one simulated instance).
- `lib/draw.tcl`: leaf cells `nmos_u_UNIT`, `pmos_u_UNIT` painted by hand (box, paint, label) with
  source, drain, gate and body contacts, ports on metal1, the P unit in its n-well with its tie;
  the tilers `tiles::mirror CELL TYPE UNIT RATIO ?ROWS?` (ratio as unit counts, first the
  diode-connected input; one dummy at each end of every row, tied off) and
  `tiles::ccpair CELL TYPE UNIT N ?ROWS?` (ABBA in one row, ABBA over BAAB in two), both drawn by
  `tiles::draw_plan CELL PLAN`. Each returns its bounding box and ports, each port's labelled
  rectangle and layer (`pins`), its tracks and spines, and writes `build/spice/CELL.spice` from the
  same parameters.
- `tiles::plan TYPE UNIT PLACEMENT NETS DUMMY PORTS` (in `lib/place.tcl`): a tiling given slot by
  slot, for rows that the two tilers cannot express. Each row is a list of slots that starts and
  ends with `D`; each device has its nets `{d g s b}`. A row's tap strap is tied to its dummies, so
  every device's body must be the dummy net. For example, the P output mirror of `ota_wr`:

      tiles::plan p ml {{D 1 0 0 1 D} {D 2 3 D}} \
          {{pc pc vdd vdd} {pe pc vdd vdd} {x x pc vdd} {out x pe vdd}} vdd {x out vdd}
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
- `lib/place.tcl`: the placement logic (pure Tcl), `lib/spice.tcl`: the netlists,
  `lib/cells.tcl`: the cells that `make layout` draws and `signoff/rx.toml` lists.

Routing of a tiling: sources and drains drop in metal1 to metal2 tracks under the row, gates rise
in metal2 to metal3 tracks over it, and a net with more than one track is joined by a metal4 spine
left of the rows. Ports are labelled on those tracks.

## Blocks
Each block has a hand-written schematic `blocks/NAME/NAME.spice`, the reference for LVS, and a
layout script `blocks/NAME/NAME.tcl` that defines `NAME::build`; `lib/cells.tcl` sources every
block script, so `make layout` draws the blocks after the library's cells.

`ota_wr` draws `ota_wr_s1` and `ota_wr_s2` from five tilings, in the schematic's slot order: the
tail mirror, the input pair of each cell, the N mirrors and the P output mirror. The tail and the
two mirrors are one cell each, shared by both OTAs. The N mirrors lie at the bottom with the P
mirror over them. The pair sits in the corner beside the N mirrors' shorter second row, and the
tail sits beside the P mirror's shorter second row, over the pair. The pair's n-well is the tail node,
so it is placed at least 2 um from the wells at vdd (NW.b1 is 1.8 um). The block is routed over the
tilings on metal4 and metal5 only: a metal4 vertical rises from a via stack on each tiling's
track, clear of the tilings' metal4 spines, and where the tracks of one net share no x, a metal5
bus joins the verticals. The six ports are labelled on metal4 in the top cell. Its benches are
`benches/ota_wr_*.spice` and its rows `signoff/ota.toml`; `doc/ota_wr.md` holds its figures.

## Layout checks
Each `checks/NAME.tcl` runs in Magic as `magic -dnull -noconsole -rcfile <kit rc> checks/NAME.tcl
CELL...` from the project's root, reads `build/mag/CELL.mag`, prints a line for each failure and
a summary, and exits non-zero on any failure. A layout it cannot read (a missing file, a subcell
that no file holds, a garbled line, another kit) fails.

`checks/rings.tcl` flattens each cell in Magic and takes every connected piece of ptap or ntap
diffusion that is not a plain rectangle for a guard ring (a row's tap bar is a rectangle). A ring
must be one closed rectangular loop, so a gap of one grid step fails. Metal1 must cover its
diffusion wholly, and neighbouring contacts may lie at most 0.50 um apart, measured along the
ring's centre line. A cell whose name ends in `_ptap` or `_ntap` asks for a ring of that
diffusion: it must hold one, no ring of the other kind, and every transistor must lie inside it.
Other cells without a ring are reported and pass. `-dir DIR` before the cells reads another
folder, as its tests do. Each failure names the cell and the place in the cell's um. For
example, the planted fault `tests/faults/ring_segment.patch` erases the top side of
`nmir14_x1_ptap`'s ring, and the check then prints (`signoff run signoff/rx.toml --only faults`
at f2005ae)

    rings: FAIL nmir14_x1_ptap: ptap ring is open, no diffusion from (-4.615, 18.245) to (150.585, 18.245)

The check does not look at the kit's rules (enclosures, spaces, wells: signoff's drc), at the
ring's net or whether its strap reaches the rest of the circuit (lvs), or at the size of the
contact cuts. In a cell whose name asks for no ring, it judges neither the ring's diffusion nor
what the ring encloses, and a ring cut into straight pieces there reads as tap bars and is not
seen. A closed loop that is not rectangular is reported as a failure but not measured.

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
| `doc/ota_wr.md` | the wide-range OTA: circuit, layout, benches, figures against the hand values, and where it misses |
| `doc/ci-budget.md` | the simulation cost of one pulse period per PSP instance, measured on `ota_wr_s1`, against the CI budget |
| `doc/blocks.md` | rules for the blocks not built yet |
| `doc/studies/` | simulation studies behind the review's findings, each naming its deck, commit and command |
