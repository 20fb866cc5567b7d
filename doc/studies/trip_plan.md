# The comparator's trip plan

The comparator must keep a hysteresis width of 8 times the rms noise at the decision point, after
3σ of mismatch, at tt_0, tt_85 and ff_85 (row hysteresis_width), and it must switch within
t_dmax = 7 µs, the specification's allowance after a pulse's trailing edge (locked stimulus,
architecture section 2). The design review (DR-26) found that a latch whose trip mirrors obey the
20-times rule still loses its width at 85 °C, because the device on the side held low carries
almost nothing and its own V_GS = 0 current competes with the trip currents. This study compares
the three plans that architecture section 3.2 names, each at the three corners, by formula and
by a transistor-level stand-in, and chooses one.

## Candidates

Every candidate has the same P-input pair, two P `wi` units a side with their n-wells at the
tail. The targets at vph are V+ ≈ 7.5 mV and V− ≈ 4.5 mV; about 0.9 of a vph step reaches d.

| plan | circuit | trips set by | tail |
|---|---|---|---|
| a, ratio devices of low leakage | Allen–Holberg latch with N diode loads; trip mirrors of the new unit `vl` (0.5/200 µm), 5:4 and 7:8, diodes of 4 and 8 units | device ratios | 150 nA |
| b, single-unit diodes with a tail imbalance | folded stage (sinks of four `nl` units at I_S = I_B, `cn` cascodes) into a 1:1 mirror of single P `ml` units, no latch; 10 nA into the + input's drain, and 2.5 nA steered by OUT into that drain while OUT is low and into the other while it is high | ratios of currents, r10 = (I_B + I_F + I_H)/(I_B − I_F − I_H), r11 = (I_B − I_F + I_H)/(I_B + I_F − I_H) | 100 nA |
| c, positive feedback through a P mirror | plan b's folded stage with the latch on its P loads: P `ml` trip mirrors 5:4 and 7:8 | device ratios | 100 nA |

The hand values come from two commands of `sizing/weakinv.tcl` (Sizing, section Comparator
trips). `trips-units` runs the fold of `trips-loads` with the pair's n at the corner and each
diode's current at V_GS = 0 from the unit's fit below 1 nA, the larger of its I0 and id0; for a P
unit this is the latch folded onto P loads. `trips-imbalance` is the weak-inversion law with the
ratios of currents above. The width σ comes from the devices' areas with the kit's pair A_VT, as
*Mismatch of the hysteresis width* does: for a and c the two mirrors' σ in quadrature, for b the
error of the steered current (one P `ml` unit against a reference of the same size, its threshold
σ times gm/I), which moves the width by the sum of both trips' slopes, while the fixed current's
error moves both trips alike.

## Runs

The stand-in is `benches/study_trip_plan.spice` at 3173464, run in ngspice-45 on one thread from a
folder outside the repository that held the kit's ngspice start-up file, with PDK=ihp-sg13g2. Its
tails, bias currents, injected currents and plan b's output state are ideal; the pair, loads,
trip mirrors, sinks, cascodes and mirror are the kit's devices. The copy at `mos_ff` gives ff_85:

```sh
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
git -C $REPO show 3173464:benches/study_trip_plan.spice > plan.spice
sed 's/mos_tt/mos_ff/' plan.spice > plan_ff.spice
ngspice -b plan.spice | grep '^trip_plan'; ngspice -b plan_ff.spice | grep '^trip_plan'
```

The hand values and the budget rows are from `tclsh sizing/size.tcl` at ea672fa:

```sh
tclsh sizing/size.tcl trips-units CORNER n vl 5 4 7 8 150n
tclsh sizing/size.tcl trips-units CORNER p ml 5 4 7 8 100n
tclsh sizing/size.tcl trips-imbalance CORNER 100n 10n 2.5n
tclsh sizing/size.tcl budget-hysteresis-units n vl 150n 5 4 7 8 1 160 320
tclsh sizing/size.tcl budget-hysteresis-units p ml 100n 5 4 7 8 1 160 320
tclsh sizing/size.tcl budget-hysteresis-imbalance 100n 10n 2.5n 160 320
```

The noise fixture holds tt_0 and tt_85 only, and the budget takes tt_85's noise at ff_85: the
temperature and the capacitors are the same, and the integrated noise of a weak-inversion OTA-C
node is a multiple of kT/C that the process corner hardly moves. To check it, the generator's
corner step ran `benches/study_decision_noise.spice` at tt_85 and ff_85 on the tree of 8ba198a
into a folder outside the repository, without rewriting the fixture:

```sh
tclsh <<'EOF'
source sizing/fit/decision_noise.tcl
fit::ngspice_environment
foreach {name process} {tt_85 tt ff_85 ff} {
    puts "$name [fit_decision_noise::corner $name $process 85 /tmp/noise/$name]"
}
EOF
```

It gave 247.86 µV at d at tt_85 and 248.50 µV at ff_85, 1.003 times (the fixture's tt_85 figure,
made at 1ca76d9, is 248.73 µV).

The `vl` unit's leaf `nmos_u_vl` passed drc, lvs and pex in `signoff run signoff/rx.toml --only
drc,lvs,pex` on the tree of 03c357a (320 µm² drawn, 68.5 fF of wiring), and its fits in
`sizing/units.fixture` were made there by `tclsh sizing/fit/units.tcl`, every other line
unchanged.

## Results

Trips and width at d, in mV; simulated, then the formula.

| plan | corner | rising | falling | width | formula: rising, falling, width |
|---|---|---|---|---|---|
| a | tt_0 | 5.53 | 4.77 | 0.76 | 6.18, 3.89, 2.29 |
| a | tt_85 | 6.73 | 6.59 | 0.14 | 7.57, 5.88, 1.69 |
| a | ff_85 | 6.755 | 6.754 | 0.0003 | 7.13, 6.26, 0.87 |
| b | tt_0 | 7.40 | 4.52 | 2.89 | 7.13, 4.26, 2.86 |
| b | tt_85 | 9.88 | 6.02 | 3.86 | 9.67, 5.78, 3.89 |
| b | ff_85 | 9.88 | 6.04 | 3.84 | 9.71, 5.81, 3.90 |
| c | tt_0 | 6.19 | 3.95 | 2.24 | 6.25, 3.84, 2.41 |
| c | tt_85 | 8.27 | 5.65 | 2.62 | 7.89, 5.66, 2.23 |
| c | ff_85 | 7.97 | 6.05 | 1.92 | 7.46, 6.04, 1.42 |

| plan | width σ at d | matched trip area | held device at ff_85 |
|---|---|---|---|
| a | 0.331 mV | 24 `vl` units, 2 400 µm² of gate (each leaf 320 µm² drawn) | the 8-unit `vl` diode, 1.07 nA at V_GS = 0 |
| b | 0.033 to 0.034 mV | two P `ml` sources, 160 µm² | none: both sides conduct at the trips |
| c | 0.208 mV | 24 P `ml` units, 1 920 µm² | the 8-unit P `ml` diode, 0.34 nA at V_GS = 0 (mostly drain leakage) |

Delay from the input's step to the state's crossing, 3 mV past each trip (plan b also 6 mV):

| plan | tt_0 rise, fall | tt_85 rise, fall | ff_85 rise, fall |
|---|---|---|---|
| a | none within 150 µs | none within 150 µs | none within 150 µs |
| c | 132, 25 µs | 126, 36 µs | 101, 66 µs |
| b, 3 mV | 5.2, 5.9 µs | 6.4, 8.1 µs | 6.4, 9.2 µs |
| b, 6 mV | 3.4, 3.9 µs | 4.2, 5.4 µs | 4.1, 6.2 µs |

By hand, the delay is the node's capacitance times its swing over the current that the overdrive
adds, gm v_od, with gm = I_B/(2 n UT): 7.9 nA for plan a and 5.3 nA for b and c at 3 mV and tt_0.
Plan a's held node carries 15 `vl` gates (1 500 µm²) in moderate to strong inversion, about
15 pF at 2/3 of C_ox (15.4 fF/µm²), so 0.3 V takes about 0.6 ms. Plan c's carries 15 P `ml` gates
(1 200 µm²) in weak inversion, about 4 pF at (n − 1)/n of C_ox (17.5 fF/µm²), about 0.2 ms.
Plan b's latch is its output node, 20 fF for the inverter and wiring and about as much of drains,
which moves 0.55 V in about 4 µs; its matched area sits on nodes that do not swing, and the
mirror's diode node (160 µm² of P `ml`, gm about 1.6 µS) adds a time constant near 0.4 µs. The
simulated delay of plan b is 1.3 times its hand value at tt_0, plan c's about 0.6 of it, and plan
a's lies beyond the run's 150 µs, as its hand value says.

Against the budget (referred to vph; bound 8 × noise: 1.872 mV at tt_0, 2.199 mV at tt_85 and
ff_85), the width's mean − 3σ from the formulas is 1.43, 0.77 and −0.13 mV for plan a (misses
at every corner; the simulated widths are lower still), 1.97, 1.77 and 0.88 mV for plan c (misses at
tt_85 and ff_85), and 3.06, 4.18 and 4.20 mV for plan b (margins +1.18, +1.98 and +2.00 mV). Plan
b's falling trip, with the servo, clears the idle level by +0.96 mV at tt_0 and +1.98 mV at tt_85.

## The N-MOS rule

Plan a's conducting diodes carry 9 to 19 nA a `vl` unit, 72 to 144 times its 0.13 nA at V_GS = 0
at ff_85, but the diode on the side held low carries nothing but its own leakage, which is what
takes the width; no unit size makes that device meet the rule. In plans b and c the N devices are
the sinks, four `nl` units at 100 nA, 25 nA a unit or 66 times their 0.38 nA (`unit-floor-check n
nl 25n`), the sinks' bias diode at the same current, and the `cn` cascodes, whose gates are
driven. Plan c's held device is a P unit. Plan b has no held device: both sides conduct at the
trips, and the steered current's switches are P devices.

## Choice

Plan b, the tail imbalance: 10 nA fixed and 2.5 nA steered on a 100 nA tail, each current one P
`ml` unit of the bias block's P mirror. It alone keeps its width at ff_85 (3.84 mV at d, law and
simulation within 2 %), its width σ is a sixth to a tenth of the latches' because the width rests
on one current ratio and not on two mirrors' areas, and it switches within t_dmax at 6 mV of
overdrive at every corner. Its trips follow n UT ln r, so they scale with temperature as the pulses do; at tt_0
they sit at 8.2 and 5.0 mV referred to vph, near the architecture's 7.5 and 4.5 mV. Plans a and c
keep their matched area on the switching node, which makes them at least 14 times too slow, and
plan a has no width at 85 °C. `sizing/budget/design.tcl` holds plan b (`trip_plan`,
`trips`, `trip_unit_um2`, `trip_series`, `comparator_tail`).

The choice costs offset. Plan b's stage is a folded OTA, so its sinks and mirror add to the
comparator's offset: 0.47 mV at tt_0 and 0.59 mV at tt_85 at d, most of it the `nl` sinks' width
error. The offset budget's servo target then closes with 0.79 mV to spare at tt_85, against
1.61 mV with the latch's mirror. Larger sinks would recover it.

## What the stand-in leaves out

- The output stage: an ideal inverter switching at 0.6 V into 20 fF stands for the inverter chain
  into 1 pF, so the delays end at the first stage and the chain's own delay is not counted.
- Plan b's steering switches and its fixed and steered currents are ideal sources, so the P
  switches' leakage and charge injection and the bias block's mirror are not simulated.
- Mismatch: every figure is nominal; the width σ is the formula's, not a Monte Carlo run.
- The 3 mV overdrive is a step. The weakest pulse reaches d at about 5 mV above V+ and the level
  between pulses lies well below V−, and at 3 mV the falling delay at 85 °C is 8.1 to 9.2 µs,
  past t_dmax.
- The figures of DR-26's stand-in (5:4 and 7:8 in 0.5/200 µm units keeping 3.13 mV at tt_85 and
  2.05 mV at ff_85) were not reproduced: this deck gives that plan 0.14 and 0.0003 mV. Its deck
  is not in the repository, so the difference is not traced.
- `trips-units` overstates plan a's width by 3 to 3 000 times (`tests/misses`,
  `weakinv-trip-plan-simulated-vl`): the fold takes the held output device as saturated beyond a
  few UT of V_DS, while a `vl` unit at these currents is in moderate to strong inversion, needs a
  larger V_DS and keeps rising with it, which costs each fine ratio a few per cent. For P `ml`
  units and for plan b the formulas hold within their bands (`weakinv-trip-plan-simulated`).
