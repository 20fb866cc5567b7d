# Rules for the blocks not built yet

Each block's design is the architecture's (section 3.3). This page holds the rules that reviews
added after the architecture was first written, so that each block's issue starts from them. Each
rule has a row in `signoff/pending` until the block and its row exist. The evidence is in the
studies under `doc/studies/` and in `doc/characterisation.md`, and each figure below comes from a
run named there (command and commit).

## Splitter and budget

The background may move over its whole range, 30 nA to 3 µA, within 10 ms, either way. The log
receptor then moves by 117 mV at 0 °C and 150 mV at 85 °C at every process corner
(`doc/studies/background_move.md`). That move reaches vn and vp multiplied by G, less what the
splitter's DC element takes out during the move.

- `sizing/budget.tcl` adds the move, both ways, to both nodes, on top of the largest pulse, against
  the input range of the OTA instance that reads each node, at every corner.
- With a plain 1 Hz DC element, vref = 0.4 V and a 0.6 V ceiling, only G = 1 fits
  (`doc/studies/splitter_swing.md`). A larger G needs a DC element that is slow for small signals
  and fast for large excursions, and only if the offset row cannot close at G = 1. Row 2 must
  hold either way.
- Project row `bg_move`: no pulse missed over the ramp and 1 ms after it, six corners (pending
  `plan:row:bg_move`). The worst state is at the ramp's end, so a longer hold adds nothing.

## Comparator

- Both cross-coupled load nodes are labelled in the layout, so that the extracted netlist keeps
  their names for the idle bench.
- The idle row starts OUT high by forcing those nodes with bench switches, releases them, and
  requires OUT low before t_start. `.nodeset` is not a start state. A planted copy whose trips
  straddle zero (−0.5 mV falling, +1 mV rising) must fail it (pending `plan:row:idle`,
  `plan:fault:idle_straddle`).
- The hysteresis width must hold mean − 3σ ≥ 8 times the rms noise at the decision point, over
  30 seeds at tt_0 and tt_85. One 1:1 ratio of 100 µm² devices has σ 0.55 mV and the width
  0.80 mV (`doc/studies/hysteresis_mismatch.md`), so the target is a width of about 3 mV at vph
  with trip-mirror loads of at least 250 µm² a side. The fine ratios (about 5:4 and 7:8) need up to
  8 units a device, a smaller unit, or 1:1 mirrors with a tail imbalance (pending
  `plan:row:hysteresis_width`).
- Diode-connected weak-inversion loads of these sizes sit at V_GS of 12 to 55 mV at 85 °C, below
  4 UT, so the trip law n·UT·ln(r) does not hold there. Where the loads are not saturated, the trips
  come from a simulated fit.
- The falling trip, referred to vph, must sit above the idle level of d by 8 times the rms noise at
  mean − 3σ (project row `idle_margin`, pending `plan:row:idle_margin`).

## Offset servo

The decision offset cannot close with the filters' four OTA instances at full mirror weight inside
the area share (architecture, section 3.2), so the baseline holds a servo. It senses
mean(pf_out − lp_out) with a large-area P-input pair and injects into lp_out through a small
transconductance, with a crossover at or below 1 Hz. Its own row bounds the residual offset of d to
σ ≤ 0.5 mV at vph over 30 seeds, with row 2 unchanged (pending `plan:block:servo`,
`plan:row:servo_residual`).

## Every block with a matched pair or mirror

- The kit's 3.9 mV·µm (N-MOS) and 2.2 mV·µm (P-MOS) are one device's threshold σ times √(WL). The
  σ of a pair's difference is √2 larger.
- Every mirror runs in weak inversion at these currents, so its mismatch counts at full weight.
- A bare N-MOS mirror of `ml` units misses its ratio by 16 to 37 % with 0.4 V between its drains
  (rows `nmir14_*_ratio`), so mirrors whose drain voltages differ need cascodes.
- At 85 °C an `ml` unit of `sg13_lv_nmos` carries about 2 nA at V_GS = 0, so at a few nA to a few
  tens of nA a unit its V_GS is 0 to 100 mV, under 4 UT. A stacked-diode cascode then holds the
  lower devices below saturation and stops shielding them: the unfolded `ota_wr` of step 2 lost
  its gain, its output range and its offset there. Signal is therefore mirrored by P devices only,
  and every N device carries 20 times its V_GS = 0 current at ff_85 or is a driven cascode
  (architecture, section 3.1). The folded `ota_wr_s1` holds its sinks' drains near 6 UT with
  cascodes of 200 times their W/L on the same gate (`doc/ota_wr.md`).
- The narrow long N unit `nl` meets the 20-times rule from about 8 nA, but its gate current is
  0.11 to 0.17 % of its drain current at ff_85, ten times an `ml` unit's share
  (`benches/study_nmos_gate.spice`). The input branch of a mirror feeds every output gate, so a
  cascoded 1:4 N mirror of `nl` units loses about 1 % of its ratio at ff (−1.22 % for the 2:8
  sample at ff_85; Characterisation of the sample cells, section The N mirrors' current).
