# Sizing

The sizing code is tclsh in `sizing/`. `sizing/size.tcl` is its front end, and every other
`sizing/*.tcl` is a module that registers its commands with it:

    tclsh sizing/size.tcl gm-pair 20n 1.2047 23.5382m
    gm = 3.52653e-07

Arguments are numbers as written on a SPICE line (`20n`, `23.5382m`, `1.5e-9`), except a unit's
device type and name, which are words (`unit-floor n nl`). The result is one
`name = value` line a figure, in SI units unless the name ends in `_mv`. A missing, extra or
garbled argument, or a value outside a formula's range, prints one line to stderr and exits 1.

## Weak inversion (`sizing/weakinv.tcl`)

Every formula below except the strong-inversion trips assumes the devices in weak inversion and
saturated, I = I0 exp(V_GS/(n UT)), which is the reference thesis's model of appendix A.1 with
κ = 1/n. The thesis quotes κ = 0.6 for its own process, while the kit's units give n = 1.20 to
1.31 (κ = 0.76 to 0.83), so n must come from the fixture and never from the thesis.

### Commands

| command | arguments | prints |
|---|---|---|
| `ut` | TEMP_C | `ut`, kT/q |
| `gm-weak` | I N UT | `gm` of one device, I/(n UT) |
| `gm-pair` | IB N UT | `gm` of a pair with tail I_B, I_B/(2 n UT) |
| `cap` | F0 GM CPAR | `c_draw`, the capacitor to draw, and `c_total` = gm/(2π f0) |
| `linear-range` | IB N UT D | `v_lin_mv`, where the tanh's gm falls to 70 %, and `gm` = I_B/(2 n UT D) |
| `linear-range-well` | IB N UT | `v_lin_mv` and `gm` of `ota_wr_wide`, whose inputs drive the pair's wells: the same with m = n/(n − 1) for n and D = 1, and `m` |
| `linear-range-well-at` | CORNER IB | the same with n of the P `ml` unit at I_B/2 from the unit fixture, and `n` |
| `offset-ota-folded` | CORNER IB IS A_PAIR_UM2 A_SINK_UM2 A_MIRROR_UM2 | `sigma_mv` of the folded `ota_wr` and its parts `pair_mv`, `sink_mv`, `mirror_mv`, with the weights `weight_sink`, `weight_mirror` and each part's gm |
| `offset-ota-folded-units` | CORNER IB IS PAIR_UNIT A_PAIR_UM2 SINK_UNIT A_SINK_UM2 MIRROR_UNIT A_MIRROR_UM2 | the same with each part's unit named (`ota_wr_plain`: `cp 5 nl 25 cp 5`) |
| `gm-over-i` | CORNER TYPE UNIT I | a unit's `gm_over_i` at I, its inversion coefficient `ic`, `i_spec` and `n` |
| `offset-ota` | A_PAIR_UM2 A_DEG_UM2 D N A_NIN_UM2 A_NOUT_UM2 A_PIN_UM2 A_POUT_UM2 | `sigma_mv` of a P-input OTA with two N mirrors and a P output mirror (`ota_wr` before it was folded) and its parts `pair_mv`, `diode_mv`, `nmir_mv` (each N mirror), `pmir_mv` |
| `offset-ota-ic` | the same, then IC_N IC_P N_P_OVER_N_N | the same, with mirrors out of weak inversion |
| `trips-weak` | N UT R_RISE R_FALL | `rise_mv`, `fall_mv`, `width_mv` of the comparator |
| `trips-loads` | N UT R_RISE R_FALL IB I0_RISE I0_FALL N_LOAD | the same, with the trip mirrors' own current |
| `trips-strong` | BETA IB R_RISE R_FALL | the same in strong inversion |
| `trips-units` | CORNER TYPE UNIT RISE_OUT RISE_DIODE FALL_OUT FALL_DIODE IB | `trips-loads` for trip mirrors of a unit at a corner, the leakage from its fit below 1 nA, with `held_leak_rise`, `held_leak_fall` and the n used |
| `trips-imbalance` | CORNER IB I_FIXED I_STEERED | the trips of a stage set by a fixed and a steered tail imbalance, with `r_rise` and `r_fall` |
| `unit-floor` | TYPE UNIT | `ileak_ff85`, a unit's simulated current at V_GS = 0 at ff_85, and `floor_20x`, 20 times it |
| `unit-floor-check` | TYPE UNIT I | `ratio_ff85`, I over that current, and `margin`, I less the floor; fails below the floor |

The procs behind them are `weakinv::ut`, `gm_weak`, `gm_pair`, `cap`, `linear_range`,
`linear_range_well`, `linear_range_well_at`, `offset_ota_folded_at`, `offset_ota_folded_units`, `gm_over_i`, `offset_ota`, `trips_weak`, `trips_loads`, `trips_strong`,
`trips_units`, `trips_imbalance`, `unit_floor` and `unit_floor_check`.
`weakinv::unit_fit CORNER TYPE UNIT` returns a unit's n and I0 from the fixture, and
`weakinv::unit_low CORNER TYPE UNIT` its fit below 1 nA and its current at V_GS = 0.

### The n and I0 fixture

`sizing/units.fixture` holds n and I0 of the nine unit devices (`sg13_lv_nmos` and
`sg13_lv_pmos` in `wi` and `ml`, the N-only `nl`, `cn`, `lg` and `vl`, and the P-only `cp` and `pl`) at the six corners
of the specification. It
is generated, and its first line names the generator:

    tclsh sizing/fit/units.tcl

The generator runs `sizing/fit/units.spice` in ngspice once for each corner, in
`build/fit_units/CORNER/`. The deck sweeps one unit of each kind at |V_DS| = 0.3 V, which is 9.7 UT
at 85 °C, with each P unit's n-well at its source, over V_GS = −0.3 to 0.6 V in 1 mV steps. The
generator fits ln I_D against |V_GS| by least squares over the points between 1 nA and 10 nA, which
is where the OTAs' pair units run (I_B/4 at I_B = 5 to 20 nA). I0 is the fitted current at
V_GS = 0, so a unit carries I = I0 exp(|V_GS|/(n UT)) with UT at the corner's temperature. The
fixture also gives the fit's largest deviation from the sweep in that range. These lines read
`CORNER TYPE UNIT N I0 ERR_PCT`. Rerunning the generator must reproduce the committed file. It
did at 20fe383, and at 15d05a9, after the `nl` and `low` lines were added, the lines of the four
other units came out unchanged. The cascode units `cn` and `cp` joined later, and the lines of
the five others again came out unchanged. When the very long narrow unit `vl` (0.5/200 µm) was
added, every line of the eight others came out unchanged. Its fit over 1 to 10 nA (n = 2.34 to
2.43, 16 % deviation) lies in moderate to strong inversion, and even its fit over 0.1 to 1 nA
(n = 1.40 to 1.42, 5 to 6 %) bends, because its I_spec is a few nanoamperes.

| unit | n, tt_0 | I0, tt_0 | n, tt_85 | I0, tt_85 | largest deviation |
|---|---|---|---|---|---|
| N `wi` | 1.2098 | 1.956 nA | 1.2205 | 54.1 nA | 0.05 %, 0.19 % |
| N `ml` | 1.2383 | 101 pA | 1.2441 | 2.74 nA | 1.03 %, 0.98 % |
| N `nl` | 1.6460 | 21.1 pA | 1.6309 | 253 pA | 9.19 %, 8.87 % |
| P `wi` | 1.2047 | 1.125 pA | 1.2461 | 135 pA | 0.21 %, 0.61 % |
| P `ml` | 1.3018 | 0.167 pA | 1.3032 | 11.9 pA | 3.79 %, 2.92 % |
| N `cn` | 1.2163 | 604 pA | 1.2250 | 19.4 nA | 0.02 %, 0.13 % |
| P `cp` | 1.2861 | 0.168 pA | 1.2902 | 12.6 pA | 3.39 %, 2.72 % |

The P `ml` unit, with W/L = 0.2, approaches moderate inversion at the top of the range, so its n
is the least certain of the four wide units. The `nl` unit, with W/L = 0.01, is in moderate
inversion over most of that range, so its fit there is no weak-inversion fit (see below). The N
units carry nanoamperes at V_GS = 0 at 85 °C, which is the cause of the OTA's misses at 85 °C
and, below, of the comparator's.

A second block holds the same fit over 0.1 to 1 nA for every unit and corner, each line led by
`low`, and the simulated drain current at V_GS = 0, id0, which is read from the sweep's point
nearest 0 V and not fitted: `low CORNER TYPE UNIT N I0 ERR_PCT ID0`. The comparator's trip devices
run below 1 nA, and for `nl` at ff_85 this decade spans V_GS = −51 to +39 mV, so it brackets
V_GS = 0, where the leakage is judged. Its lower end is kept at 0.1 nA because the N `wi` unit
reaches 0.1 nA only at V_GS = −0.27 V at ff_85, close to the end of the sweep, and because the
P units' drain leakage (33 pA for P `wi` at tt_85 and 50 pA at ff_85) would otherwise dominate.
A decade also gives each fit 65 to 117 points, as in the upper range. The `nl` unit's lines:

| corner | n, 1 to 10 nA | I0, 1 to 10 nA | n, 0.1 to 1 nA | I0, 0.1 to 1 nA | deviation, 0.1 to 1 nA | id0 |
|---|---|---|---|---|---|---|
| tt_0 | 1.6460 | 21.1 pA | 1.2606 | 5.91 pA | 2.05 % | 5.24 pA |
| tt_85 | 1.6309 | 253 pA | 1.2656 | 156 pA | 1.94 % | 155 pA |
| ff_0 | 1.6306 | 50.1 pA | 1.2571 | 18.8 pA | 2.06 % | 17.5 pA |
| ff_85 | 1.6146 | 498 pA | 1.2645 | 377 pA | 1.79 % | 380 pA |
| ss_0 | 1.6643 | 9.22 pA | 1.2649 | 1.90 pA | 2.20 % | 1.60 pA |
| ss_85 | 1.6434 | 130 pA | 1.2680 | 65.1 pA | 2.01 % | 63.3 pA |

For the N `wi` and `ml` units the two fits agree within 2 % in n, except N `wi` at ff_85 (1.2875
against 1.2239, 5.2 %), whose low decade lies at the end of the sweep. The P `ml` unit's low n is
1.21 to 1.28 against 1.30, because the upper range reaches moderate inversion. The P `wi` unit's
low fit at the three 85 °C corners (n = 1.38 to 1.50, deviation 5.7 to 10.1 %) is bent by the
drain leakage and must not be used.

`weakinv::read_tables` fails on a missing file, a line of another form (a field missing, a
garbled number, n below 1, I0 or id0 not positive, an unknown device type or unit), a line of a
type the unit is not drawn in (P `nl` or `cn`, N `cp`), a line given twice, a fixture of another
kit, a fixture without `low` lines and a corner without every unit of each of its types in both
blocks. `weakinv::read_fixture` returns the fits over 1 to 10 nA,
`weakinv::unit_fit CORNER TYPE UNIT` one of them, and `weakinv::unit_low CORNER TYPE UNIT` the
unit's `low` line as n, I0, the deviation and id0. Both also fail on a corner, device type or unit
that the fixture does not hold, and on a unit of the other type.

### The leakage floor of a unit

Every N device must carry at least 20 times its V_GS = 0 current at ff_85, unless it is a driven
cascode or a switch. `unit-floor TYPE UNIT` prints that current, id0 of the fixture's `low` line at
ff_85, and the floor that is 20 times it:

    tclsh sizing/size.tcl unit-floor n nl       # ileak_ff85 = 3.7987e-10, floor_20x = 7.5974e-09
    tclsh sizing/size.tcl unit-floor n ml       # ileak_ff85 = 5.4405e-09, floor_20x = 1.0881e-07

`unit-floor-check TYPE UNIT I` prints I over that current (`ratio_ff85`) and I less the floor
(`margin`), and fails for a current below the floor. The floor is the simulated current and not
the fitted I0, which for `nl` at ff_85 is 498 pA in the upper fit. Note that at 7.6 nA an `nl`
unit is in moderate inversion at ff_85, so a device that meets the floor cannot be sized in
weak inversion with either fit's n at that corner, and a trip device of `nl` run below 1 nA does not meet it.

### Check of the `nl` lines against a plain simulation

`benches/study_nl_leak.spice` holds one `nl` unit at ff_85 and V_DS = 0.3 V, apart from the
generator. It prints the operating-point current at V_GS = 0 and the secant n over each of the
fits' decades, from the gate voltages where the sweep crosses 0.1, 1 and 10 nA. It was run once at
7192f70 in ngspice-45, from a run folder outside the repository that held a copy of the kit's
ngspice start-up file, with PDK=ihp-sg13g2 and one thread:

```sh
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
git -C $REPO show 7192f70:benches/study_nl_leak.spice > nl.spice
ngspice -b nl.spice | grep '^nl_leak'
```

| figure, `nl` at ff_85 | fixture (9a736a2) | plain run | ratio |
|---|---|---|---|
| current at V_GS = 0 | 379.87 pA | 379.99 pA | 1.0003 |
| n, 0.1 to 1 nA | 1.2645 | 1.2687 | 1.003 |
| n, 1 to 10 nA | 1.6146 | 1.6191 | 1.003 |

The current at V_GS = 0 is the kit's 0.38 nA. The low-range n of `nl` is 22 % below its
1-to-10 nA n at ff_85 (1.2645 against 1.6146), and 22 to 24 % below at the other corners. The
cause is the unit's W/L of 0.01, which brings moderate inversion down to about a nanoampere. The
slope of ln I_D falls with the current, and the local n, (dV_GS/d ln I_D)/UT read from the
generator's ff_85 sweep at 15d05a9 (`build/fit_units/ff_85/units.dat`), rises from 1.24 at 0.1 nA
to 1.34 at 1 nA and 1.93 at 7.6 nA. The fit over 1 to 10 nA averages
that bend and deviates from the sweep by 9 %. Only the low-range fit is a weak-inversion fit of
`nl`, and even there n grows by 8 % across the decade (deviation 2 %).

### Transconductance

The thermal voltage is UT = kT/q, 23.54 mV at 0 °C and 30.86 mV at 85 °C (`ut 0`, `ut 85`). One
device in weak inversion has gm = I/(n UT), and a pair with tail I_B has gm = I_B/(2 n UT), the
slope of the difference of its drain currents at balance. For a pair of P `wi` units (the
library's `ppair_x2`) at I_B = 20 nA and tt_0:

    tclsh sizing/size.tcl gm-pair 20n 1.2047 23.5382m      # gm = 352.7 nS
    tclsh sizing/size.tcl gm-weak 5n 1.2047 23.5382m       # one pair unit at 5 nA: 176.3 nS

### Capacitor from f0

An OTA-C integrator has f0 = gm/(2π C), and C includes the node's parasitic capacitance, which is
taken from `signoff extract`. `cap` returns the total and what is left to draw, and it fails when
the parasitics alone reach the total. For f0 = 5 kHz at I_B = 5 nA, tt_0 (gm = 88.16 nS), with
0.15 pF of parasitics as an example value:

    tclsh sizing/size.tcl cap 5k 88.1633n 0.15p             # c_total 2.806 pF, c_draw 2.656 pF

2.656 pF is 17.5 `cmim_u` units of 151.6 fF.

### Linear range

The wide-range OTA's output current is I_B tanh(v/(2 n UT D)) (the reference thesis, section 4.4,
after Mead's *Analog VLSI and Neural Systems*), with D the source degeneration. Its gm is
I_B/(2 n UT D) at v = 0 and falls to 70 % at v = 2 acosh(1/√0.7) n UT D = 1.2302 n UT D, which is
the linear range used by `benches/ota_wr_gm.spice`. For a `wi` pair with a degeneration diode under
each input device (D = 1 + n) at 20 nA, tt_0:

    tclsh sizing/size.tcl linear-range 20n 1.2047 23.5382m 2.2047    # v_lin_mv 76.91, gm 160.0 nS

`ota_wr_wide` drives the pair's wells with the gates fixed, and a well moves the channel's barrier
by 1 − 1/n of its swing, so its current divides as I_B tanh(v/(2 m UT)) with m = n/(n − 1):
`linear-range-well` is the formula with m for n and D = 1, and `linear-range-well-at` takes n from
the P `ml` unit's fit at I_B/2 (section *Checks against simulation* compares it).

### gm/I out of weak inversion

The fit over 1 to 10 nA is a weak-inversion fit only for the `wi` units. The `nl` unit bends
into moderate inversion near 1 nA (section The n and I0 fixture), and the `ml` units near 10 nA,
so a weak-inversion gm would overstate their gm at the tens of nA where the folded OTA runs them.
`gm-over-i` takes gm/I from the charge-based EKV model,

I = I_spec (q² + q),  V_GS = n UT (2q + ln q) + constant,  gm/I = 1/(n UT (1 + q)) = 2/(1 + √(1 + 4 IC))/(n UT),

with IC = I/I_spec. n is the unit's fit over 0.1 to 1 nA, where every unit is in weak inversion,
and I_spec is set so that the model's V_GS rises by n_fit UT ln 10 from 1 to 10 nA, as the fit over
that decade does. A unit whose 1-to-10 nA fit is no steeper than its low fit is taken in weak
inversion with the 1-to-10 nA n. That is the P `wi` unit at 85 °C, whose low fit the drain leakage
distorts, a known miss of the fixture's tests. At tt_0:

    tclsh sizing/size.tcl gm-over-i tt_0 n nl 20n      # gm_over_i 16.39 /V, ic 2.17, i_spec 9.21 nA
    tclsh sizing/size.tcl gm-over-i tt_0 p ml 10n      # gm_over_i 29.61 /V, ic 0.226, i_spec 44.2 nA

### Offset of the folded OTA

The folded `ota_wr` turns each pair drain into an N sink, and a P mirror turns one side's cascode
current to the output. A device's threshold error dV moves its branch current by gm_dev dV, which
the input undoes with gm_dev/gm_pair of it. So the sinks and the P mirror weigh in by their gm
over the pair's, and

σ² = (A_VT,P/√A_pair)² + (w_sink A_VT,N/√A_sink)² + (w_mirror A_VT,P/√A_mirror)² + σ_I²,
w_sink = gm_sink/gm_pair,  w_mirror = gm_mirror/gm_pair,

with each area one device a side. The pair A_VT is 5.52 mV·µm for N-MOS and 3.11 mV·µm for P-MOS,
the kit's one-device σ times √2 (*Characterisation of the sample cells*, section "Hand values of
mismatch"). A pair side carries I_B/2, a sink I_S and a P mirror device I_S − I_B/2, so I_S must
be above I_B/2, and each gm is its current times the unit's gm/I from `gm-over-i`. The cascodes'
errors are divided by their gain and left out, and the sinks' diode and the tail are common to both
sides.

σ_I counts the kit's two other mismatch terms, which move a part's current, not its threshold: a
width error of 4 nm a device whatever its size, and a current-factor error of 0.5 %·µm (N) and
0.33 %·µm (P) over √(WL). For a part of k units of width W a side, carrying I,

σ_ΔI/I = √2 · √((4 nm/(W √k))² + (f/√A)²),  σ_I² = Σ (σ_ΔI/I · I / gm_pair)²

(`weakinv::current_mismatch`). The width term is 0.8 % of an `nl` unit's 0.5 µm but 0.1 % of an
`ml` unit's 4 µm, so the sinks carry almost all of σ_I. With the drawn units (P `ml` pair and
mirror of 80 µm², N `nl` sinks of 25 µm²) at I_B = I_S = 20 nA, tt_0:

    tclsh sizing/size.tcl offset-ota-folded tt_0 20n 20n 80 25 80
    # sigma_mv 1.528: pair_mv 0.348, sink_mv 1.222 (weight 1.107), mirror_mv 0.348 (weight 1.000),
    # current_mv 0.773

The bench's hand value, with the weights of the schematic's operating point (313/290 and
279/290), is 1.498 mV (`benches/ota_wr_offset.spice`), and 300 schematic samples give 1.455 mV
(`signoff sim signoff/rx.toml ota_wr_offset --corner tt_0 --schematic --samples 300` on the tree
of 7474f81), 0.952 times the formula. A first version of the formula left σ_I out and gave
1.317 mV, which the 30 extracted samples then (1.302 mV, a low draw) seemed to confirm; 300
samples of the cell of a098f15 gave 1.553 mV, 1.18 times it, and the kit's mismatch library (its
`dw` term) showed the missing term.
The sinks dominate because they carry I_S, twice a pair side's current. At low I_B they weigh
more: at I_B = 5 nA and I_S = 10 nA the sinks carry four times a pair side's current, their
weight is 2.43, σ_I is 1.37 mV and σ is 3.18 mV at tt_0.

### Offset of an OTA with N mirrors

Before it was folded (a098f15), `ota_wr` loaded its pair with two N cascode mirrors and a P output
mirror. `offset-ota` sums in quadrature the pair, the degeneration diodes, the two N mirrors and
the P output mirror. A mirror with input and output areas A_in and A_out contributes
A_VT √((1/A_in + 1/A_out)/2), and the pair A_VT/√A. Each mirror's weight is 1 for a P mirror in
weak inversion and n_P/n_N for an N mirror, taken as 1 by `offset-ota`. Out of weak inversion
`offset-ota-ic` scales it by 2/(1 + √(1 + 4 IC)). Degeneration by D divides the pair's gm, so every
mirror weighs D times more, and a diode's threshold moves its input device's source, which weighs
n times at the gate:

σ² = (A_VT,P/√A_pair)² + (n A_VT,P/√A_deg)² + D² (2 σ_Nmirror² + σ_Pmirror²)

With 160 µm² for the pair, the diodes and each mirror's lower devices, as that cell was drawn:

    tclsh sizing/size.tcl offset-ota 160 0 1 1.21 160 160 160 160          # 0.708 mV
    tclsh sizing/size.tcl offset-ota 160 160 2.21 1.21 160 160 160 160     # with diodes: 1.52 mV

### Comparator trips

The comparator is the Allen–Holberg input stage of the reference thesis, section 5.2.1: an input
pair, a diode-connected load on each drain and two cross-coupled trip mirrors, each from one
load's diode to the other drain. Let v be the differential input, + minus −. As v rises, OUT
switches at the rising trip, where the input device that carried the smaller current carries
r_rise times the other's. r_rise is the ratio of the trip mirror whose diode loads the device
that is on below that trip. That is the − input's device in the thesis's N-input circuit and the
+ input's device in a P-input pair. As v falls, OUT switches back at the falling trip, set in the
same way by r_fall. In weak inversion:

| trip | value | sign |
|---|---|---|
| rising | +n UT ln r_rise | positive for r_rise > 1, zero at 1, negative below 1 |
| falling | −n UT ln r_fall | negative for r_fall > 1, zero at 1, positive below 1 |
| width | n UT ln(r_rise r_fall) | the thesis's equation 5.9 for equal ratios |

n is the input devices'. The stage latches only while r_rise r_fall > 1, so every trips command
fails otherwise. The trips of architecture section 3.2 (5:4 and 7:8) with the P `wi` pair at tt_0:

    tclsh sizing/size.tcl trips-weak 1.2047 23.5382m 1.25 0.875    # rise 6.33, fall +3.79, width 2.54 mV

This law holds only while each trip mirror's output device saturates before the diode on its
drain carries a noticeable part of that node's current. Below the rising trip, the node of the
device with the smaller current is held low by the rising mirror's output device in its linear
region. As the node rises, that device carries r_rise I_Db (1 − exp(−x)), x = V/UT, while the
falling mirror's diode on the same node starts to conduct and its output device takes current from
the other diode. The balance of the node gives

I_a (1 + r_rise e) = e (r_rise I_B − (r_rise r_fall − 1) I0_fall exp(x/n_load)),  e = 1 − exp(−x),

and the state folds where I_a/I_b along this curve is greatest. `trips-loads` finds that greatest
ratio on a grid of x and takes the rising trip as n UT ln of it, and the falling trip in the same
way with the mirrors exchanged. I0_RISE and I0_FALL are each trip mirror's diode's I0 from the
fixture, times its units in parallel and over its units in series, and N_LOAD is the load unit's
n. With I0 = 0 it gives the law. With the 5:4 and 7:8 mirrors drawn from `ml` units (diodes of 4
and 8 units) at I_B = 100 nA it finds no hysteresis at tt_0:

    tclsh sizing/size.tcl trips-loads 1.2047 23.5382m 1.25 0.875 100n 403.8p 807.6p 1.2383
    size: no hysteresis with these loads: the rising trip 4.866 mV is not above the falling trip 4.886 mV

`trips-units` gives `trips-loads` its inputs from the fixture. The pair's n is the P `wi`
unit's fit over 1 to 10 nA at the corner, and each diode's current at V_GS = 0 is its units times
the larger of the unit's I0 and id0 below 1 nA, with that fit's n as N_LOAD. The trip devices on
the side held low run below 1 nA, where that fit is the weak-inversion one, and a P unit's id0 also
holds its drain leakage, which the held node carries too. With a P unit it gives the same latch
folded onto P loads with its sinks at I_S = I_B, where each fold carries the other side's pair
current. `held_leak_rise` is the current at V_GS = 0 of the diode on the node held low below the
rising trip. At ff_85, the plan of DR-26 in `nl` units at 150 nA has no hysteresis, and the same
ratios in P `ml` units at 100 nA keep some:

    tclsh sizing/size.tcl trips-units ff_85 n nl 5 4 7 8 150n
    size: no hysteresis with these loads: the rising trip 5.416 mV is not above the falling trip 7.571 mV
    tclsh sizing/size.tcl trips-units ff_85 p ml 5 4 7 8 100n   # rise 7.46, fall 6.04, width 1.42 mV

`trips-imbalance` is for a stage without a latch whose pair's drains take a fixed current I_F
into the + input's drain and a current I_H that OUT steers into that drain while it is low and
into the other while it is high. The stage switches where the pair's currents differ by the
imbalance, so the law holds with ratios of currents:

r_rise = (I_B + I_F + I_H)/(I_B − I_F − I_H), r_fall = (I_B − I_F + I_H)/(I_B + I_F − I_H)

There is a width while I_H > 0, and I_F + I_H must stay below I_B. The comparator's plan:

    tclsh sizing/size.tcl trips-imbalance tt_0 100n 10n 2.5n     # rise 7.13, fall 4.26, width 2.86 mV

In strong inversion, with I = (β/2) V_ov² and both input devices saturated, the currents at the
rising trip are I_B/(1 + r) and r I_B/(1 + r) (the thesis's equations 5.1 and 5.2), and the trip is
the difference of their overdrives:

rising trip = +√(2 I_B/β) (√r_rise − 1)/√(1 + r_rise), falling trip = −√(2 I_B/β) (√r_fall − 1)/√(1 + r_fall)

β is one input device's µC_ox W/L. With equal ratios the width is twice the rising trip, the
thesis's equation 5.8. The thesis's plain-text copy prints the numerator of that equation as
√(r − 1), while the derivation gives √r − 1. For one P `wi` unit a side (β = 238 µA/V², fitted at
tt_0 in `benches/study_trips.spice`) at 10 µA:

    tclsh sizing/size.tcl trips-strong 237.773u 10u 3 2      # rise 106.2, fall -69.4 mV

## Checks against simulation

Each kind of figure was compared once with a simulation. The computed figures come from
`tclsh sizing/size.tcl` at 20fe383 with n, I0 and UT of the fixture at the run's corner.
The simulated figures come from these runs, at tt in ngspice-45:

| check | run | commit |
|---|---|---|
| gm | `benches/study_weakinv_gm.spice`, plain ngspice (below) | 20fe383 |
| f0 | `signoff sim signoff/rx.toml ota_wr_speed --corner tt_0 --schematic` | 20fe383 |
| linear range | `signoff sim signoff/rx.toml ota_wr_gm --corner tt_0,tt_85 --schematic --at ibias=20n` | 20fe383 |
| offset σ | `signoff sim signoff/rx.toml ota_wr_offset --corner tt_0 --schematic --samples 300` | 20fe383 |
| trips | `benches/study_trips.spice`, plain ngspice (below) | d6afaeb |
| folded offset σ, gm/I | `signoff run signoff/rx.toml --only spec` (30 samples, extracted) | e4931ba |
| trip plans at tt_0, tt_85, ff_85 | `benches/study_trip_plan.spice`, plain ngspice at `mos_tt` and `mos_ff` (*The comparator's trip plan*) | 3173464 |

The OTA rows at 20fe383 were made on `ota_wr_s1` before it was folded, with a `wi` pair and N
cascode mirrors, and on its sibling with degeneration diodes, which is no longer drawn. Their
formulas still hold for such cells. The folded cell's checks are in section Folded OTA below.

The two study decks ran from a run folder outside the repository that held a copy of the kit's
ngspice start-up file, with PDK=ihp-sg13g2 and one thread:

```sh
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
git -C $REPO show 20fe383:benches/study_weakinv_gm.spice > gm.spice
git -C $REPO show d6afaeb:benches/study_trips.spice > trips.spice
ngspice -b gm.spice | grep '^gm'
ngspice -b trips.spice | grep '^trips'
```

### Transconductance, f0, linear range and offset

| figure | computed | simulated | simulated / computed | tolerance |
|---|---|---|---|---|
| gm of the `ppair_x2` pair, 20 nA, tt_0 | 352.7 nS | 352.2 nS | 0.999 | 0.8 to 1.25 |
| gm of the `ppair_x2` pair, 20 nA, tt_85 | 260.0 nS | 261.2 nS | 1.005 | 0.8 to 1.25 |
| gm of one P `wi` unit, 5 nA, tt_0 | 176.3 nS | 176.1 nS | 0.999 | 0.8 to 1.25 |
| gm of one P `wi` unit, 5 nA, tt_85 | 130.0 nS | 132.1 nS | 1.016 | 0.8 to 1.25 |
| f0 of the N-mirror follower-integrator, 5 nA, 2.806 pF, tt_0 | 5.001 kHz | 4.930 kHz | 0.986 | 0.8 to 1.25 |
| linear range, N-mirror cell, 20 nA, tt_0 | 34.89 mV | 34.95 mV | 1.002 | 0.8 to 1.25 |
| linear range, N-mirror cell, 20 nA, tt_85 | 47.31 mV | 45.71 mV | 0.966 | 0.8 to 1.25 |
| linear range, with diodes (D = 1 + n), 20 nA, tt_0 | 76.91 mV | 75.15 mV | 0.977 | 0.8 to 1.25 |
| linear range, with diodes (D = 1 + n), 20 nA, tt_85 | 106.3 mV | 100.1 mV | 0.942 | 0.8 to 1.25 |
| offset σ, N-mirror cell, 300 samples, tt_0 | 0.708 mV | 0.722 mV | 1.019 | 0.7 to 1.4 |
| offset σ, with diodes, 300 samples, tt_0 | 1.518 mV | 1.435 mV | 0.945 | 0.7 to 1.4 |

The f0 figure is `gm-pair 5n 1.2047 23.5382m` over 2π times the load that the bench measures.
Run the other way, `cap 4.9298k 88.163n 0` gives a total of 2.846 pF for the simulated f0, 1.014
times the load. On the extracted cell the bench gave 4.80 kHz, 0.96 of the same hand value
(*ota_wr: wide-range OTA with cascode mirrors*, section "Follower-integrator"). The gm deck reads
d(I_B side − I_A side)/d(v_A − v_B) of the pair, which is positive for a P pair, so a swapped
sign in the formula would read −1. The band of 0.8 to 1.25 is that of the OTA's gm and
linear-range rows. It leaves room for the difference between the fixture's fit over 1 to 10 nA and
each bench's own operating point, and a factor of 2 (0.5 or 2) or of √2 (0.71 or 1.41) falls
outside it. The offset band is the window of the mismatch rows, and the computed offset uses the
bench's n = 1.21 with n_N = n_P.

### Folded OTA

The folded offset σ is compared with the `ota_wr_s1_offset_sigma` row of the spec run at e4931ba
(the circuit of a098f15), 30 samples of the extracted cell at I_B = I_S = 20 nA and tt_0, which
`sizing/ota_offsets.fixture` holds. `tclsh sizing/size.tcl budget-offset-check` prints both:

| figure | computed | simulated | simulated / computed | tolerance |
|---|---|---|---|---|
| offset σ, folded `ota_wr_s1`, 30 samples, tt_0 | 1.528 mV | 1.132 mV | 0.741 | 0.7 to 1.4 |
| offset σ, folded `ota_wr_s1`, 300 schematic samples, tt_0 | 1.528 mV | 1.455 mV | 0.952 | 0.9 to 1.1 (a test) |

The band is that of the mismatch rows, so a factor of 2 either way fails. Thirty samples scatter
by about 13 %, and this draw is low; the 300-sample run checks the formula to a few per cent.

The gm/I model is compared with two simulated figures. The bench's hand value takes the gm of the
schematic's operating point at 20 nA, tt_0: 313 nS for a sink at 19.6 nA and 290 nS for a pair
side at 10 nA. `gm-over-i` gives 1.033 and 1.021 of them. The gm bench of the same spec run fits
the local n of one pair unit at I_B/2, and the model's local n, 1/(UT gm/I), follows it:

| I_B | tt_0, bench | tt_0, model | ff_85, bench | ff_85, model |
|---|---|---|---|---|
| 5 nA | 1.269 | 1.270 | 1.277 | 1.292 |
| 20 nA | 1.467 | 1.435 | 1.424 | 1.336 |
| 100 nA | 2.147 | 2.020 | 1.978 | 1.532 |

At 85 °C and 100 nA the model reads the `ml` pair's n 23 % low, because the low fit of the P `ml`
unit at 85 °C carries some drain leakage, which makes its bend look milder. So a gm computed at
ff_85 and 50 nA a side, as the budget's design file does for Gm2, is about 1.3 times too large,
and the bias it asks is that much too small.

### Well-input linear range

`linear-range-well-at` against `ota_wr_wide`'s simulated linear range at I_B = 10 nA, extracted
cell at 71af059 (`signoff sim signoff/rx.toml ota_wr_wide_gm --corner tt_0 --at ibias=10n`, and
the spec run for tt_85):

| corner | n (fixture) | m = n/(n − 1) | computed | simulated (m fitted in the run) | computed / simulated |
|---|---|---|---|---|---|
| tt_0 | 1.206 | 5.86 | 169.8 mV | 211.9 mV (m 7.04) | 0.80 |
| tt_85 | 1.265 | 4.77 | 181.2 mV | 243.9 mV (m 6.28) | 0.74 |

The bench fits m on one pair unit with its well swept at the cell's bias, and its hand value
1.2302 m UT meets the simulated range within 1.02 to 1.13 (the row `ota_wr_wide_linear_range_ratio`).
The fixture's n comes from the gate, swept with the well at the source, and reads the well's
coupling low, so the command errs on the safe side by a fifth to a quarter. The test
`weakinv-linear-range-well-simulated` keeps the ratio within 0.6 to 1, so a factor of 2 either way
fails.

### Trips

`benches/study_trips.spice` holds five P-input comparators (`wi` pairs with their n-wells at the
tail, N trip mirrors, ideal tails and inputs), each swept by a differential input of its own up and
down in one run at 0 °C and 85 °C:

| comparator | I_B | pair | load device | r_rise, r_fall |
|---|---|---|---|---|
| cw1 | 100 nA | 2 `wi` units a side | 4 `ml` units in series | 3, 2 |
| cw2 | 100 nA | 2 `wi` units a side | 4 `ml` units in series | 3, 2/3 |
| cu1 | 20 nA | 1 `wi` unit a side | 1 `ml` unit | 3, 2 |
| cr1 | 100 nA | 2 `wi` units a side | `ml` units, diodes of 4 and 8 | 5/4, 7/8 |
| cs1 | 10 µA | 1 `wi` unit a side | 1 N `wi` unit | 3, 2 |

cw1 and cw2 come close to the law's assumption at 0 °C, because a stack of 4 units has a quarter
of one unit's I0. cu1 uses single units at a receiver-like current, cr1 is the trip plan of
architecture section 3.2, and cs1 runs in strong inversion. Each trip is the zero crossing of
the difference of the two load nodes' voltages. Each trip is compared with
its computed value with a tolerance of 0.75 to 1.33 and the same sign, so a trip off by a factor
of 2, of the wrong sign, or exchanged with the other trip (31.2 against −19.7 mV) fails.

| trip, tt_0 | trips-weak | trips-loads | simulated | ratio to weak | ratio to loads |
|---|---|---|---|---|---|
| cw1 rising | 31.15 mV | 29.52 mV | 29.43 mV | 0.945 | 0.997 |
| cw1 falling | −19.66 mV | −17.91 mV | −17.34 mV | 0.882 | 0.968 |
| cw2 rising | 31.15 mV | 29.92 mV | 30.04 mV | 0.964 | 1.004 |
| cw2 falling | +11.50 mV | +12.46 mV | +13.37 mV | 1.163 | 1.073 |
| cu1 rising | 31.15 mV | 22.89 mV | 22.73 mV | 0.730 | 0.993 |
| cu1 falling | −19.66 mV | −10.72 mV | −10.34 mV | 0.526 | 0.964 |
| cr1 rising | 6.33 mV | none | 4.93 mV | 0.779 | |
| cr1 falling | +3.79 mV | none | +4.88 mV | 1.29 | |

| trip, tt_85 | trips-weak | trips-loads | simulated | ratio to weak | ratio to loads |
|---|---|---|---|---|---|
| cw1 rising | 42.25 mV | 29.12 mV | 27.33 mV | 0.647 | 0.939 |
| cw1 falling | −26.66 mV | −12.43 mV | −9.64 mV | 0.361 | 0.775 |
| cw2 rising | 42.25 mV | 32.25 mV | 31.54 mV | 0.747 | 0.978 |
| cw2 falling | +15.59 mV | +23.69 mV | +24.07 mV | 1.544 | 1.016 |
| cu1 rising | 42.25 mV | none | 11.04 mV | 0.261 | |
| cu1 falling | −26.66 mV | none | +11.04 mV | −0.41 | |
| cr1 rising | 8.58 mV | none | 6.49 mV | 0.756 | |
| cr1 falling | +5.14 mV | none | +6.49 mV | 1.26 | |

"none" is `trips-loads` failing with no hysteresis. The simulation agrees: cr1 has 0.055 mV of
hysteresis at 0 °C and none at 85 °C, and cu1 none at 85 °C, where the state passes zero at the
same input in both directions.

| trip, strong inversion | computed | simulated | ratio |
|---|---|---|---|
| cs1 rising, tt_0, β = 237.8 µA/V² | 106.2 mV | 94.4 mV | 0.890 |
| cs1 falling, tt_0, β = 240.5 µA/V² | −69.0 mV | −55.0 mV | 0.798 |
| cs1 rising, tt_85, β = 170.7 µA/V² | 125.3 mV | 82.7 mV | 0.660 |
| cs1 falling, tt_85, β = 173.0 µA/V² | −81.3 mV | −29.2 mV | 0.360 |

β is fitted in the same run on one P `wi` unit between the input currents at each trip, so the
strong-inversion figures differ only by the loads.

The law `trips-weak` is met within its tolerance at tt_0 where its assumption holds (cw1, cw2),
with the right sign for a ratio below 1 (cw2's falling trip). It fails wherever the trip mirrors'
own current is not small against the trip currents: cu1 at tt_0, every case at tt_85 and the
trip plan cr1, whose hysteresis the law puts at 2.54 mV (tt_0) and 3.45 mV (tt_85) and which has
practically none. `trips-loads` is met at both temperatures for cw1, cw2 and cu1 (0.78 to 1.07),
and it predicts each loss of hysteresis. Its worst case, cw1's falling trip at tt_85 (0.775), sits
near the edge of the band. The strong-inversion formula is met at tt_0 and misses at tt_85 by the
same cause, since the N `wi` loads' threshold falls at 85 °C.

So the 5:4 and 7:8 plan of architecture section 3.2 does not hold with `ml` loads at 100 nA. The
weight of a mirror out of weak inversion (`offset-ota-ic`) was not compared with a simulation,
which stands as `plan:sizing:offset_ic`.

### Trip plans at tt_0, tt_85 and ff_85

`benches/study_trip_plan.spice` holds the three trip plans of architecture section 3.2 at
transistor level, with ideal tails, bias and injected currents: the latch with N trip mirrors of
the `vl` unit (ca, 150 nA), the latch folded onto P `ml` trip mirrors (cc, 100 nA), and the
folded stage with a tail imbalance of 10 nA fixed and 2.5 nA steered (cb, 100 nA). Their design
and the choice are in *The comparator's trip plan*. It ran once at 3173464 at `mos_tt` and at a
copy at `mos_ff`, as that study gives. The test `weakinv-trip-plan-simulated` holds each trip
within 0.75 to 1.33 of `trips-units` or `trips-imbalance` at the committed fixture with its sign,
and the width within 0.7 to 1.43, so a factor of 2 or exchanged trips (which negate the width)
fail:

| plan | corner | rising, sim / formula | falling, sim / formula | width, sim / formula |
|---|---|---|---|---|
| cc | tt_0 | 6.19 / 6.25 mV | 3.95 / 3.84 mV | 2.24 / 2.41 mV (0.93) |
| cc | tt_85 | 8.27 / 7.89 mV | 5.65 / 5.66 mV | 2.62 / 2.23 mV (1.17) |
| cc | ff_85 | 7.97 / 7.46 mV | 6.05 / 6.04 mV | 1.92 / 1.42 mV (1.35) |
| cb | tt_0 | 7.40 / 7.13 mV | 4.52 / 4.26 mV | 2.89 / 2.86 mV (1.01) |
| cb | tt_85 | 9.88 / 9.67 mV | 6.02 / 5.78 mV | 3.86 / 3.89 mV (0.99) |
| cb | ff_85 | 9.88 / 9.71 mV | 6.04 / 5.81 mV | 3.84 / 3.90 mV (0.98) |
| ca | tt_0 | 5.53 / 6.18 mV | 4.77 / 3.89 mV | 0.76 / 2.29 mV (0.33) |
| ca | tt_85 | 6.73 / 7.57 mV | 6.59 / 5.88 mV | 0.14 / 1.69 mV (0.08) |
| ca | ff_85 | 6.755 / 7.13 mV | 6.754 / 6.26 mV | 0.0003 / 0.87 mV |

`trips-imbalance` is met within 4 % and `trips-units` with P `ml` units within 0.93 to 1.35 of
the width, low at 85 °C, where the drain leakage that id0 holds is counted as if the diode mirrored
it. With `vl` units `trips-units` places each trip within 0.89 to 1.23 but overstates the width
3 to 3 000 times, so `weakinv-trip-plan-simulated-vl` stands in `tests/misses`. The fold takes
the held output device as saturated beyond a few UT of V_DS; a `vl` unit at these currents is in
moderate to strong inversion, needs more V_DS and keeps rising with it, so each fine ratio loses
a few per cent. The formula is therefore used for P trip devices and the imbalance plan, and a
latch of narrow N units needs a simulated fit.

## Phase filter (`sizing/phase.tcl`)

The allpass and phase-filter sizing is in `sizing/phase.tcl`. Its formulas, worked examples and
check against an AC simulation are in `doc/sizing_phase.md`.
