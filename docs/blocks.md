# Blocks not built yet: rules they must meet

The design of each block is the architecture's (section 3.3). This page holds the rules that
reviews added after the architecture was written, so that each block's issue starts from them.
Each rule has a row in `signoff/pending` until the block and its row exist. The evidence is in
doc/design_review.rst (second review of the plan, cases 1 to 3) and docs/characterisation.md;
every figure below comes from a run named there (command and commit).

## splitter (gainamp -G, then gainamp -1) and sizing/budget.tcl
- The background may move over its whole range, 30 nA to 3 uA, within 10 ms, either way. The
  log receptor's move for that (117 mV at 0 C, 150 mV at 85 C, every process corner) reaches vn
  and vp multiplied by G, less what the splitter's DC element takes out during the move.
- budget.tcl adds that move, both ways, to both nodes, on top of the largest pulse, against the
  input range of the OTA instance that reads each node, at every corner (rule in full: case 1).
- With a plain DC element of 1 Hz, vref = 0.4 V and a 0.6 V ceiling, only G = 1 fits. A larger G
  needs a DC element that is slow for small signals and fast for large excursions, a budgeted
  vref, or a reference that follows the background; row 2 (phase) must hold either way.
- Row of the project's own: `bg_move`, pulses missed during and after such a move = 0
  (pending row `plan:row:bg_move`).

## comparator
- Its two cross-coupled load nodes are labelled in the layout, so that the extracted netlist
  keeps their names for the idle bench.
- The idle row starts OUT high by forcing those nodes with bench switches, releases them, and
  requires OUT low before t_start; `.nodeset` alone is not a start state (case 2). A planted copy
  whose trips straddle zero (-0.5 mV falling, +1 mV rising) must fail it.
- The hysteresis width (rising minus falling trip), mean - 3 sigma over 30 seeds at tt_0 and
  tt_85, must exceed 8 times the rms noise at the decision point (case 3). With the kit's
  per-device mismatch, one 1:1 ratio of 100 um2 devices already has sigma 0.55 mV; the width's
  sigma is 0.80 mV, so the planned 1.35-1.5 mV does not hold. budget.tcl sizes r10, r11 and the
  load areas together with G.
- Diode-connected weak-inversion loads of these sizes sit at V_GS of 12 to 55 mV at 85 C, below
  4 UT: the trip law n*UT*ln(r) assumes saturation. Where the loads are not saturated, the trips
  come from a simulated fit, not from the law.

## every block with a matched pair or mirror (sizing/weakinv.tcl, budget.tcl)
- The kit's 3.9 mV*um (N-MOS) and 2.2 mV*um (P-MOS) are one device's threshold sigma times
  sqrt(WL); the sigma of a pair's difference is sqrt(2) larger (docs/characterisation.md).
- A bare N-MOS mirror of `ml` units misses its ratio by 16 to 37 % with 0.4 V between its
  drains (rows `nmir14_*_ratio`): mirrors whose drain voltages differ need cascodes.
