====================================================
Design review of the plan: where each finding stands
====================================================

This table holds every finding of the design review of the plan, DR-1 to DR-30, with its
severity, its fix and the test, row or run that shows it handled. The simulations behind the
second review's cases are written up as studies in ``doc/studies/``. A row whose covering part is
not built yet names its key in ``signoff/pending``, where it stands until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test, row or run
   * - DR-1
     - A light pulse lowers vph, and through −G, the splitter and α ≈ −0.9 the difference
       pf_out − lp_out goes negative, so with both trips positive OUT never rises.
     - high
     - A sign column, with pf_out as the comparator's + input, so d = pf_out − lp_out is
       positive in light (architecture, section 3.1).
     - Sign test of the sizing code and the comparator bench "OUT rises within the pulse".
       Pending ``plan:sizing:budget``, ``plan:block:comparator``.
   * - DR-2
     - Without the gain stage vp sits at vph's DC (0.7 to 1.15 V), above the P-input range
       (≤ 0.6 V), and the P-input OTAs cut off.
     - high
     - The splitter is two capacitive inverting stages at vref. G is the first stage's ratio,
       and G = 1 without gain (architecture, section 3).
     - Splitter bench, vp and vn at vref from 10 nA to 50 µA. Pending ``plan:block:splitter``.
   * - DR-3
     - Row 3 as first defined cancelled the filters' offsets, so a +20 mV Gm1 offset left vos
       unchanged, and it needed a source inside the block.
     - high
     - Offset measured from PH by a trim search on the light pulse, against the trip from the
       design equations (architecture, section 2).
     - Offset bench on a copy with a planted Gm1 offset, vos moving by it. Pending
       ``rx:spec:offset``.
   * - DR-4
     - An inverted OUT (one fall and one rise a period) scored cycles_ok = 16, and the
       sawtooth's "no input pulse" term was empty.
     - high
     - A good cycle is low at the leading edge, rises before the trailing edge + t_dmax and
       falls before the next leading edge (architecture, section 2).
     - tcltest cases of the edge counter: inverted train, late by a pulse width, rise just past
       t_dmax. Pending ``rx:spec:detect``.
   * - DR-5
     - At amp 4, 85 °C, 3 µA and G = 4, vn reaches 0.67 V above the 0.6 V ceiling, and Gm1
       (about 1.9·G·P) clips on the 25 % train, moving pf_out's mean 8 to 10 mV at vph.
     - high
     - budget.tcl computes signed swings per node and corner with vref and G, and each
       instance's linear range. A dc_shift row bounds the move (architecture, sections 3.2
       and 7).
     - Budget report and dc_shift row at amp 4. Pending ``plan:sizing:budget``,
       ``plan:row:dc_shift``.
   * - DR-6
     - ``.ci/run`` ran ``make test`` with an empty build/, and a capacitor patch was judged on
       the unpatched GDS.
     - high
     - ``make test`` depends on ``layout``, and each fault has ``build = "make layout"``
       (architecture, sections 6 and 11).
     - ``bash .ci/run`` on a clean clone of main at ed7c650, HOME unset: ten cells drawn before
       ``signoff run``, 73 passed, 0 failed, 9.4 s wall on 8 cores. The faults ``ring_segment``
       and ``dummy_removed`` rebuild with ``make layout`` and are caught by ``make
       check-layout``: faults check 2 of 2 in ``.ci/run`` on a clean clone at 89880c8 (258
       passed, 0 failed). Pending with their blocks: ``plan:fault:lowpass_halved``,
       ``plan:fault:unity_ratio``.
   * - DR-7
     - A wide P-diode receptor has V_SG ≈ 40 mV < 4 UT at 30 nA and 85 °C (1× pulse 10 to
       15 mV at ff_85), and a W/L = 10 one leaks 4 to 5 mV at 3 µA.
     - high
     - N-MOS source-connected log receptor with its gate below VDD, so V_DS ≥ 4 UT
       everywhere. The plan measured 16.9 to 27.1 mV pulses and a leak ratio of about 9
       (architecture, section 3.1).
     - Rows ``photorec_vds`` (V_DS at 10 nA, at least 4 UT; 6.38 UT at ff_85),
       ``photorec_slope_30n`` and ``photorec_slope_15u``, and the pulse and leak rows of
       ``signoff/photorec.toml``, on the extracted ``photorec_ntap`` at six corners
       (``doc/photorec.md``).
   * - DR-8
     - Degeneration grows with G and multiplies mirror mismatch: σ ≈ 19/√A mV at vph for any
       G, and 20 µm² devices give \|mean\| + 3σ ≈ 8.5 mV.
     - high
     - Area and topology: D per instance, P-input pairs, 75 to 400 µm² matched devices,
       strong-inversion mirrors. The last is impossible at these currents (DR-20), and the σ
       figures are √2 low because they took the kit's per-device mismatch as a pair's (DR-15).
     - σ rows of ``signoff/char.toml`` at 37a2eb5, simulated/hand 0.91 to 1.09 with the pair
       A_VT 5.52 and 3.11 mV·µm. The folded OTA's offset σ row ``ota_wr_s1_offset_sigma`` met
       on the tree of 7474f81, 30 extracted samples 0.76 and 300 schematic samples 0.97 of the
       hand value, which counts the kit's 4 nm width error of the narrow sinks
       (``doc/ota_wr.md``). The decision budget: pending ``plan:sizing:budget``.
   * - DR-9
     - With a +4 mV offset and V− = 3 mV both states are stable, so OUT can power up high and
       the first pulse gives no rise.
     - high
     - V− above the largest offset, and an idle row that starts OUT high, 30 seeds
       (architecture, section 2). Its ``.nodeset`` start was later found not to hold (DR-17),
       and the row alone sees about 2σ (DR-23).
     - Idle row with OUT forced high. Pending ``plan:row:idle``.
   * - DR-10
     - The counter's 0.89·vdd test fails and is listed as a miss, while cycles_ok reads 16 on a
       run that never reached out_hi.
     - high
     - Misses stay listed and do not fail CI. A miss in a gating measurement adds a
       ``measure:NAME`` row to ``signoff/pending``, which blocks release (architecture,
       section 8).
     - ``tests/run.sh`` prints ``signoff/pending`` and ``tests/misses`` on every CI run. No
       measurement miss exists yet, so no ``measure:`` row stands.
   * - DR-11
     - The CI count left out detect_wide, detect_supply_range, phase_mismatch and the fault
       re-runs, and had no time per simulated period, with the sawtooth alone at 2 150.
     - medium
     - CI budget in simulated periods (about 11 000) against measured seconds per period
       (architecture, sections 4 and 9). The count was superseded by DR-24's, about 17 500.
     - Seconds per period on the extracted OTA: 3.0 ms per simulated period per PSP instance,
       ``make ci-budget`` at 1c59cf5 (``doc/ci-budget.md``), so about 80 instances fit the
       limit. Pending ``plan:budget:instances``, ``plan:sizing:budget``.
   * - DR-12
     - At a 0.2 µA share, C_pf of 0.4 to 0.66 pF meets 0.1 to 0.5 pF of gates on pf_out, so
       f0 is off 25 to 100 % and the phase 5 to 20° at 1 kHz.
     - high
     - C_pf ≥ 10 times pf_out's non-MIM capacitance (≥ 3 pF), Gm1 ≈ 100 nS, a 0.45 µA share,
       f0 from the extracted node capacitance (architecture, sections 3.3 and 7).
     - Phase row on the extracted netlist, sizing f0 against simulated f0. ``phase-filter-gm``
       (``sizing/phase.tcl``) counts pf_out's parasitics: with them at a tenth of C_pf and
       Gm1/Gm2 = 0.05 the deviation reaches −1.09° at 1 kHz for a 5 kHz knee, equal to an AC run
       of an ideal phase filter at 91d8a31 (``doc/sizing_phase.md``). Pending ``rx:spec:phase``,
       ``plan:sizing:phase_nodes``, ``plan:block:phase_filter``.
   * - DR-13
     - Step 1 asked for leaf cells, tilers, OTA, configuration and CI at once, five
       deliverables in about three hours.
     - low
     - One deliverable an issue, with partial runs while working (architecture, section 12).
     - The order of work. Step 1 kept to the project frame and the first cells.
   * - DR-14
     - Supply shares of 2.65 µA at tt rise 20 to 45 % with the reference at ff_85, to 3.2 to
       3.8 µA against row 5's 3 µA.
     - high
     - Shares held at ff_85 with a sum ≤ 2.7 µA, and a bias row bounding
       I_ref(ff_85)/I_ref(tt) (architecture, section 3.3).
     - The bias block's rows at ff_85 (``signoff/bias.toml``): ``bias_unit`` holds I_ref at
       ff_85, 13.25 nA, within 5 % of the unit its output table counts the budget's currents in,
       and ``bias_supply`` its own 39.6 nA against 300 nA; I_ref(ff_85)/I_ref(tt) is 1.57 against
       tt_0 and 1.08 against tt_85 (``doc/bias.md``). Pending ``rx:spec:supply``,
       ``plan:bias:outputs``.
   * - DR-15
     - The σ budgets took the kit's per-device 3.9 and 2.2 mV·µm as a pair's A_VT, which is
       5.52 and 3.11 mV·µm, so every σ budget was √2 low.
     - medium
     - Pair values in the budget (architecture, sections 3.2 and 7). A decision offset
       3σ ≤ 3 mV needs about twice the matched area (section 13).
     - σ rows of ``signoff/char.toml`` at 37a2eb5, simulated/hand 0.91 to 1.09. Budget σ
       against 30 seeds: pending ``plan:sizing:budget``.
   * - DR-16
     - At ss_0 vph falls 117 mV for 30 nA → 3 µA in 10 ms, so with G = 2 vn sits at 0.627 V
       before any pulse and stays out with amp-4 pulses for about 146 ms.
     - high
     - The swing rule adds the full move both ways, G = 1 is the baseline (architecture,
       sections 3.1 and 7). The second review's hand figures of 125 mV and 0.65 V were high.
       Simulation at 6865e06 gave 117 mV and 0.627 V.
     - Studies *Background move at the photoreceptor* and *Splitter swing under a background
       move*. bg_move row, six corners: pending ``plan:row:bg_move``.
   * - DR-17
     - With trips at −0.5 and +1 mV both states are stable at d = 0, but under ``.nodeset``
       the solver settles low, so a part that can rest high passes idle.
     - high
     - Bench switches force the comparator's load nodes to the OUT-high state, and OUT must
       read high before release (architecture, section 2). Not simulated, because no
       comparator exists.
     - Idle row and its planted straddle fault. Pending ``plan:row:idle``,
       ``plan:fault:idle_straddle``.
   * - DR-18
     - With 100 µm² trip-mirror loads the width has σ 0.80 mV (300 seeds), so 3σ is 2.4 mV
       against 1.5 mV designed, and no row measured the width.
     - high
     - Width about 3 mV, loads ≥ 250 µm² a side (architecture, sections 2 and 3.2). The
       second review's hand σ of a ratio, 0.39 mV, was √2 low, and simulation at 6865e06
       agreed with 0.55 mV. DR-21 later found the target cannot be drawn with 1 to 4 units.
     - Study *Mismatch of the hysteresis width*. hysteresis_width row, 30 seeds at tt_0 and
       tt_85: pending ``plan:row:hysteresis_width``.
   * - DR-19
     - A bare 1:4 N mirror at L = 20 µm and 50 nA, diode at 0.19 V and output at 0.6 V,
       misses its ratio by +16 to +37 % over the corners.
     - high
     - Signal-carrying N mirrors are cascoded or run at equal drain voltages, and a cascoded
       sample closes the ratio rows (architecture, section 13).
     - Ratio rows of ``signoff/char.toml``. Cascoded samples since 0443ee7, and since 1f104d1
       at 125 nA a unit, so that every ``ml`` unit carries 20 times its V_GS = 0 current at
       ff_85: both met at every corner and crossing (+0.02 to +0.21 % at fb643a2, where
       nmir14_x2 had +3.59 % at ff_85 at 50 nA in; Characterisation of the sample cells,
       section The N mirrors' current). The OTA mirrors signal with P devices only since
       a098f15 (DR-25).
   * - DR-20
     - Strong-inversion mirrors need about 0.6 µA a branch against tails of a few nA. At full
       weight the decision σ is 1.5 mV at 160 µm² (3σ 4.5 mV) against a 3 mV window.
     - high
     - Mirrors in weak inversion counted at full weight, and the offset servo in the baseline
       (architecture, sections 3.2 and 3.3).
     - Budget σ against 30 seeds, the servo's residual offset and row 3. Pending
       ``plan:sizing:budget``, ``plan:row:servo_residual``, ``rx:spec:offset``.
   * - DR-21
     - V+ 7.5 mV needs r10 ≈ 1.25 and V− 4.5 mV needs r11 ≈ 0.88, but 1 to 4 units give trips
       of 0, 9.8 or 13.8 mV, and 250 µm² a side leaves only the unity-ratio fault.
     - high
     - Trip mirrors of up to 8 units, a smaller unit or a tail imbalance, chosen by
       budget.tcl (architecture, sections 3.2 and 4).
     - hysteresis_width row and trips against sizing. The 5:4 and 7:8 plan with ``ml`` loads at
       100 nA was simulated at d6afaeb (``benches/study_trips.spice``, ``doc/sizing.md``): 0.055 mV
       of hysteresis at tt_0 and none at tt_85, because the loads' own current is not small
       against the trip currents. Pending ``plan:sizing:trip_loads``,
       ``plan:row:hysteresis_width``, ``plan:block:comparator``.
   * - DR-22
     - Strong-inversion N loads put the P-input floor at ≥ 0.2 V at 85 °C, while bg_move
       takes vp to 0.185 V at ss_85, leaving vref a 17 mV window.
     - high
     - Weak-inversion loads (DR-20), and budget.tcl takes each OTA's input range from its
       bench as drawn (architecture, sections 3.1 and 3.3).
     - ota_wr input-range rows on the folded cell (tree of 7474f81): from 0 to 0.106 V up to
       0.675 V or more at every corner and crossing, met. Pending ``plan:cell:ota_wr_wide``
       (Gm1's input ceiling), ``plan:row:bg_move``.
   * - DR-23
     - At V− = 4.5 mV and σ = 1.67 mV, 0.35 % of parts can rest high, and the idle row on 30
       draws still passes 90 % of the time.
     - high
     - idle_margin row: the falling trip per seed from the offset search, mean − 3σ above the
       idle level by 8 times the rms noise (architecture, section 2).
     - idle_margin row. Pending ``plan:row:idle_margin``.
   * - DR-24
     - The CI table summed to 20 390, not 20 200, left out the straddle fault, dc_shift,
       hysteresis_width and the rebuilds, and used every minute at 0.2 core-s a period.
     - medium
     - Full table, bg_move held 1 ms after the ramp, offset search shared with idle_margin,
       about 17 500 periods (architecture, section 9).
     - budget.tcl's CI table against measured seconds per period, by kind of bench since the
       step-limit study (DR-27, ``doc/ci-budget.md``). Pending ``plan:sizing:budget``,
       ``plan:budget:instances``.
   * - DR-25
     - N devices at a few nA sit at V_GS ≈ 0 at 85 °C (5.4 nA at V_GS = 0 in a 4/20 µm unit
       at ff_85), so stacked-diode N mirrors lose saturation: the unfolded ota_wr_s1 kept
       32.6 dB and −7.0 mV of systematic offset at ff_85, 5 nA.
     - high
     - Only P devices mirror signal; every N device carries 20 times its V_GS = 0 current at
       ff_85 or is a driven cascode; the narrow long unit ``nl``; ``ota_wr_s1`` folded
       (architecture, sections 3.1, 3.3 and 4).
     - ``nl`` in ``sizing/units.fixture`` (0.380 nA at V_GS = 0 at ff_85, ``unit-floor n nl``).
       Folded ``ota_wr_s1`` on the tree of 7474f81: systematic offset −0.11 to +0.06 mV at 5 and
       20 nA at every corner, gain 58.4 to 70.0 dB there (``doc/ota_wr.md``, which says how
       each N device meets the rule). The bias block's nl devices carry I_ref, 13.25 nA at
       ff_85 (row ``bias_nl_floor``, ``doc/bias.md``). Pending ``rx:spec:ota_wr_s1_gain``
       (85 °C, 5 and 100 nA), ``plan:bias:iref_sigma``.
   * - DR-26
     - The 20-times rule leaves the comparator without hysteresis at 85 °C: the device on the
       side held low leaks (5:4 and 7:8 of 0.5/50 µm at 150 nA: 0.88 mV at tt_85, 0.21 mV at
       ff_85).
     - high
     - Trip devices chosen with trips-loads at ff_85, n and I0 fitted below 1 nA;
       hysteresis_width adds ff_85; the comparator's delay held against t_dmax (architecture,
       section 3.2).
     - The fit below 1 nA is in ``sizing/units.fixture`` (``weakinv::unit_low``), with the
       new ``vl`` unit (0.5/200 µm). Shown by ``benches/study_trip_plan.spice`` at 3173464 at
       tt_0, tt_85 and ff_85 and by ``trips-units``, ``trips-imbalance`` and
       ``budget-hysteresis-units``/``-imbalance`` at ea672fa (*The comparator's trip plan*):
       the ``vl`` latch keeps 0.76, 0.14 and 0.0003 mV at d and does not switch within
       150 µs, the P ``ml`` latch 2.24, 2.62 and 1.92 mV in 101 to 132 µs, and the chosen tail
       imbalance 2.89, 3.86 and 3.84 mV in 3.4 to 6.2 µs at 6 mV of overdrive (8.1 and 9.2 µs
       falling at 3 mV, 85 °C); test ``weakinv-trip-plan-simulated``. The stand-in did not
       reproduce the review's 3.13 and 2.05 mV for 0.5/200 µm units. On the drawn cells of
       issue 16 (``budget-hysteresis-imbalance 100n 10n 2.5n 160 320`` at 067d2cb) the width
       closes by 1.18, 1.98 and 2.00 mV at vph at tt_0, tt_85 and ff_85. Pending
       ``plan:budget:hysteresis``, ``plan:row:hysteresis_width``, ``plan:block:comparator``.
   * - DR-27
     - The step-limit gain does not carry to benches whose comparator toggles: a 36-instance
       stand-in ran only 1.5 to 1.6 times faster at 500 ns and 1 µs.
     - medium
     - ``make ci-budget`` times a deck whose comparator toggles at 35 kHz; the instance cap and
       the offset search's periods follow from it (architecture, section 9).
     - Step-limit study (``doc/studies/step_limit.md``, runs at 9ea3638): on a 93-instance
       stand-in whose comparator toggles at 35 kHz into 1 pF, 5 µs keeps every edge within
       0.065 µs but takes only 2.5 to 2.9 times fewer points, and reltol 1e-3 moves edges by
       0.26 µs and more from 500 ns up; quiet decks take 11.4 to 11.9 times fewer. ``make
       ci-budget`` at 337dcf3 times each kind at its limit (2.17 ms a period and PSP instance
       for the pulse train, 2.35 ms for the sawtooth). The budget closes at the six OTAs' 126
       instances (57.1 min) with a cap of 137. Pending ``plan:budget:instances``,
       ``plan:study:step_limit_rx``.
   * - DR-28
     - The 20-times rule raises the lowpass current and so its capacitors, unless the sinks'
       current is set apart from the tail's and the pair sits on ``ml`` P units.
     - medium
     - Sinks fed apart at ibn, pair on ``ml`` P units (architecture, sections 3.1 and 3.3).
     - ``ota_wr_s1`` takes its tail current at ib and its sinks' at ibn, both from P mirror
       outputs of the bias block; its least tail is 1.71 nA (the pair's 20 times 42.7 pA at
       ff_85) with I_S ≥ 7.60 nA set apart (``doc/ota_wr.md``). Issue 16's budget on the drawn
       cells (``tclsh sizing/budget.tcl --report`` at 067d2cb): the integrators on
       ``ota_wr_wide`` at I_B = I_S = 10 nA, each 6 units of C (0.91 pF), the lowpass 60.5 nA
       of its 150 nA and 15 398 µm² of its 12 000 µm²; every instance meets its floors
       (``budget::design::floors``). Pending ``plan:budget:area``, ``plan:budget:swings``.
   * - DR-29
     - With cascoded outputs vref has a window of about 30 mV (0.466 to 0.497 V).
     - high
     - Both splitter outputs from plain stages; a faster DC element in the first gain stage;
       V_DS,sat, vref's spread and the splitter's offsets in the budget (architecture,
       section 3.2).
     - Folded ``ota_wr_s1``'s output reaches down only to 0.249 to 0.338 V
       (``rx:spec:ota_wr_s1_out_lo``). ``ota_wr_plain`` drives the splitter: rows
       ``ota_wr_plain_out_lo`` and ``ota_wr_plain_out_hi`` hold 0.126 V and 0.998 V or wider at
       1.08 V and ff_85 (signoff run at 919a0ff), so the splitter alone leaves vref 0.342 to
       0.782 V. Issue 16's swing budget counts V_DS,sat through each driver's simulated output
       range, vref's spread of 15 mV, 3 σ of the offsets along each node's chain and the DC
       element's level at rest (``budget-swings-scan 0.30 0.70 0.01 1`` at 067d2cb): its best
       vref is 0.58 V, still 166.2 mV short at ss_85 on Gm1's input ceiling (*Budgets*,
       section Swings). Pending ``plan:budget:swings``, ``plan:row:bg_move``.
   * - DR-30
     - Gm1's wide-linear-range cell cannot meet the plain cell's 60 dB rows (D = 2.95 gives
       about 51 to 55 dB at 85 °C, 5 nA).
     - medium
     - The variant is a cell of its own, with rows from the phase filter's and lowpass's need
       (architecture, section 3.3).
     - ``ota_wr_wide``'s own rows: linear range 238.8 mV or more at 85 °C, gain 49.5 dB from a
       DC error of 1/300 (doc/ota_wr.md), met at 50.2 dB or more (signoff run at 919a0ff).
       Pending ``rx:spec:ota_wr_wide_out_lo`` and ``rx:spec:ota_wr_wide_icmr_hi``.
