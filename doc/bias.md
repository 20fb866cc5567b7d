# bias: MOS-only current reference

`bias` is the receiver's internal bias: a current reference of about 10 nA built of MOS devices
alone, with a start-up and the output mirrors that feed every other block. It has no resistor, no
ideal source and no pin of its own. Its current I_ref sets each OTA's tail current I_B, and so
each OTA's gm = I_B/(2 n UT) and both filters' f0. The reference is therefore of the kind whose
I_B/(n UT), not I_B itself, stays nearly constant over the corners.

## Choice of the reference

The reference is Oguey and Vittoz's kind, a beta multiplier whose resistor is a MOS device in
triode. A pair in weak inversion, one unit against K, carries equal currents, so the larger
device's source sits UT ln K from the smaller one's. That voltage lies across the triode device,
and the triode device's gate is held by a saturated diode of the same unit that carries the same
current. Diode and triode device share gate and source, so their thresholds cancel, and the
current is a fixed multiple of the unit's specific current:

    I_ref = q I_spec,   I_spec = 2 n mu Cox (W/L) UT^2

With the EKV model, a unit's current is I_spec (F(v_p − v_s) − F(v_p − v_d)) with
F(x) = ln²(1 + e^(x/2)) and voltages in UT. The diode carries I = I_spec F(v_p), and the triode
device of a units carries the same I = a I_spec (F(v_p) − F(v_p − ln K)), so
F(v_p − ln K) = (1 − 1/a) F(v_p). For the drawn K = 4 and a = 2 this gives v_p = 3.436 and
q = F(v_p) = 3.546.

An OTA's gm goes as I_ref/(n UT) ∝ q mu Cox (W/L) UT, in which neither threshold enters. A
ΔV_GS/R reference with a MOS resistor is the same circuit by another name, and a self-cascode
reference gives the same law with one device fewer but the same mirrors. A reference whose
current follows a threshold, or a PTAT current through a resistor of the kit, would move gm by
the threshold's corners or the resistor's, which the kit has far more of than of mu Cox.

The architecture's N-MOS rule decides which devices are N. At ff_85 an N unit passes so much at
V_GS = 0 that any N device carrying 20 times that current sits at an inversion coefficient of
about 1 or more, so no N pair can be in weak inversion there: an `ml` N pair would need 108 nA a
side. The circuit is therefore drawn upside down: the pair (`ml`) and the triode device and its
diode (the new `pl` unit, 0.4/40 µm, the W/L of `nl`) are P devices, whose V_GS = 0 current is
tens of pA, and the only N devices are the `nl` mirror that makes the three branches equal, its
`cn` cascodes and the photoreceptor's sink.

### Predicted and simulated spread

The kit's P mobility falls far less with temperature than T^-1.5. The `pl` unit's I_spec, fitted
in `bias_dc` at each corner, rises 1.52 to 1.56 times from 0 to 85 °C against UT²'s 1.72, and
15 to 17 % from ss to ff. The hand value q I_spec/(n UT), with n of an `ml` pair unit at I_ref/2,
then spreads 1.33 over the six corners (219.4 nS at ss_0 to 290.8 nS at ff_85). The drawn cell
spreads less, 1.19 (266.3 to 315.8 nS), because its `ml` pair runs at IC 0.2 to 0.3, where v_r
exceeds ln K, the more so where I_spec(pl) is least. Both are inside the specification's 1.6
(8 kHz over 5 kHz).

The spread shrinks as the triode device and its diode go deeper into strong inversion, that is
with a larger q. `benches/bias_study_kind.spice` compares the drawn core with two of its kind on
the same units (ngspice -b at 42196e4, each corner set by the deck's `.lib` and `.temp` lines):

| core | q | I_ref, six corners (nA) | spread of I_ref/UT |
|---|---|---|---|
| K = 4, a = 2 (drawn) | 3.55 | 8.3 to 13.3 | 1.22 |
| K = 5, a = 2 | 5.65 | 14.1 to 20.6 | 1.11 |
| K = 3, a = 3 | 7.52 | 24.1 to 31.4 | 1.03 |

The flattest core needs 2.5 times the current, or a `pl` unit 2.5 times longer. The drawn core
keeps I_ref near 10 nA, where one output unit serves the OTAs' tails, at a spread well inside 1.6.

## Circuit

The schematic is `blocks/bias/bias.spice`, written by hand. Every device is one unit of the
library, and each row ends in a dummy at both ends: 20 devices and 10 dummies, 30 PSP instances,
and one `cap_cmim`.

| part | devices | unit | nets (d g s) |
|---|---|---|---|
| pair, diode side | PA | P `ml` | x x vdd |
| pair, K = 4 side | PB1 to PB4 | P `ml` | y x r |
| triode device, a = 2 | RA, RB | P `pl` | r gd vdd |
| its gate diode | RD | P `pl` | gd gd vdd |
| mirror | NB (diode side), NA, NC | N `nl` | yb, xa, gc; gate y |
| cascodes | CB, CA, CC | N `cn` | y, x, gd; gate y; sources yb, xa, gc |
| start-up | SU, SC | P `cp` | y z vdd; z x vdd |
| start-up capacitor | C | `cap_cmim` 10 × 10 µm | z to vss |
| outputs | OB, OS, OO | P `ml` | ib, ibn, io; gate x |
| photoreceptor's sink | OP | N `nl` | iph; gate y |

Branch B runs from vdd through RA, RB, the pair's K side and CB into NB, whose gate y feeds NA
(branch A, through CA into the pair's diode PA) and NC (branch C, through CC into RD). The three
`nl` devices share gate and source, and each sits under a `cn` cascode on the same gate, so their
drains stay near each other whatever the supply. Without the cascodes NA's and NC's drains would
follow vdd, and the core takes a mirror error 1.7 to 4.4 times (Results).

| port | direction | function |
|---|---|---|
| ib | out, into the port | one `ml` unit of I_ref: an OTA's tail node (0.6 to 1.0 V) |
| ibn | out, into the port | one `ml` unit of I_ref: an OTA's sinks' diode (0.2 to 0.45 V) |
| io | out, into the port | one `ml` unit of I_ref: ota_wr_plain's output stage |
| iph | in, out of the port | one `nl` unit of I_ref drawn to vss: the photoreceptor's gate `ib` |
| vdd, vss | supply | 1.2 V, ground |

### Start-up

With every node at 0 V the core carries nothing, and that state is stable. While vdd rises, C
(151.6 fF) holds z low against SU's gate, so SU drives microamperes into y. That turns the mirror
and every `ml` unit on at once, far above I_ref, and SC, an unmatched `cp` unit on x, charges C
to vdd within a few µs. SU then sits at V_SG = 0 and passes a `cp` unit's V_GS = 0 current,
42.5 pA at ff_85 (`unit-floor p cp`), and SC at V_SD = 0 passes nothing. The core settles from
above at the pace of x, which carries the gates of the pair, the outputs and SC. A capacitor
start-up needs no static current, which a pull-up of a few nA could not give in this kit. It
starts only from a discharged C: a supply that drops and returns within C's leakage time would
find SU off.

### Outputs and their table

The block draws one output of each kind: three `ml` units on x and one `nl` unit on y. Each
delivers one unit of I_ref, 13.25 nA at ff_85. The receiver's full list is a table in
`blocks/bias/bias.tcl`, each consumer's current as p strings of s units in series (p/s units).
Two units in series are one device of twice the length, which in weak inversion carries exactly
half. The OTAs' currents are named as in `sizing/choice.tcl`; the others are stated here:

| consumer | units | at ff_85 | drawn |
|---|---|---|---|
| photoreceptor's gate (`nl`) | 1 | 13.25 nA (the receptor's V_DS row holds from about 2 nA) | `iph` |
| comparator's tail | 8 | 106 nA (about 100 nA) | no |
| servo | 1 | 13.25 nA (about 10 nA) | no |
| each OTA's ib, is | 2/3 to 16, from the choice | | no |
| ota_wr_plain's io | 5, from the choice's 8 I_B | 66.3 nA (70.7 nA asked) | no |

The drawn ports `ib`, `ibn` and `io` each hold one `ml` unit as a sample of its kind. The OTAs'
entries follow the choice of the budget on the drawn cells (issue 16, `sizing/choice.tcl` at
067d2cb): each gainamp's I_B 2/3, I_S 4/3 and I_O 5 units, each integrator's 3/4 and 3/4, Gm1's
7/2 and 7/2, Gm2's 16 and 16. `tests/bias.test` reads the choice and fails where an output lies
more than 10 % from the choice's current, or where either lacks the other; every output meets it,
the farthest the gainamps' I_O at 6.2 % under. Counted as p strings of s units, the list takes 164
output devices, 32 of them for Gm2's 217 nA, which the receiver's instance count cannot hold
(`plan:bias:outputs` in `signoff/pending`).

### The N-MOS rule

Every N device carries at least 20 times its V_GS = 0 current at ff_85, or is a cascode or switch
whose gate is driven (architecture, section 3.1).

| device | current at ff_85 | how it stands against the rule |
|---|---|---|
| NA, NB, NC (`nl`) | I_ref, 13.25 nA | 34.9 times the unit's 0.380 nA (floor 7.60 nA, `unit-floor n nl`) |
| OP (`nl`, the photoreceptor's sink) | 14.54 nA | 38.3 times; 10 % above I_ref with its drain at 0.9 V |
| CA, CB, CC (`cn`) | I_ref | cascodes whose gate y is driven by the mirror; a `cn` unit passes 46.5 nA at V_GS = 0 |
| N dummies | none | tied off |

The row `bias_nl_floor` holds the least `nl` current at ff_85. There CB, diode-connected on the
mirror's gate, leaks more at V_GS = 0 than it carries, so it sits barely above V_GS = 0 and out of
saturation, and NB's drain lies a few tens of mV below NA's and NC's; the ratio error that leaves
is below 1 % at the `nl` unit's Early voltage. The P devices are under no such rule.

## Layout

`blocks/bias/bias.tcl` draws six tilings, one for each unit, from `tiles::plan`:
`bias_pair` (the pair and the three `ml` outputs in one row, PA between the outputs), `bias_triode`
(`pl`), `bias_nmir` (`nl`), `bias_ncas` (`cn`), `bias_start` (`cp`) and `bias_cap`, the capacitor
drawn as a tiling of its own with its two plates dropped onto Metal3 tracks under the plate. The
long `nl` row lies at the bottom. Over it stand, from the left, the capacitor, the `pl` row with
the `ml` row over it, the cascodes and the start-up row. The capacitor's tracks run on right of
its plate, and only that stretch is offered to the router, so that no via stack or Metal5 bus
lands under the plate; standing at the left end, it has no bus crossing it. The tilings are
routed by the OTA's router (`ota_wr::route`): a Metal4 vertical from each tiling's track and,
where they share no x, a Metal5 bus. The ports are labelled on Metal4.

The cell is 308.76 × 23.47 µm, 7 247 µm², against the architecture's share of 5 000 µm²
(`plan:area:bias`). The tilings alone take 5 437 µm²: the `nl` row (51.46 µm a slot) sets the
width, and the `pl` row (41.46 µm a slot) and the 10 µm high `ml` row most of the rest. The plan
puts no guard ring around this block, and none is drawn. It passes signoff's drc, lvs and pex
(`signoff run signoff/rx.toml` at 42196e4), and `make check-layout` finds a dummy at both ends of
its five rows.

## Benches and rows

| bench | measures |
|---|---|
| `benches/bias_dc.spice` | the four outputs with their ports held at 0.8, 0.3, 0.3 and 0.9 V; n of an `ml` pair unit at I_ref/2 and I_ref/(n UT); I_spec of a `pl` unit and I_ref over q I_spec; I_ref at 1.08 and 1.32 V; the start-up devices' current from replicas biased at the block's own z, x and y; the supply less the P outputs |
| `benches/bias_start.spice` | vdd ramped from 0 to 1.2 V in 10 µs, every node at 0 V (`.ic` and uic), the loads at fixed fractions of vdd; the first time I_ref reaches 90 % and the last time it is outside 90 to 110 % of its value at 2 ms |
| `benches/bias_mc.spice` | σ of I_ib/I_ibn − 1, two single-unit outputs at 0.6 V, over 30 samples |
| `benches/bias_study_kind.spice` | study, not a row: the drawn core against K = 5 and K = 3, a = 3, and its sensitivity to the mirror's ratios |

Each deck's header holds its hand calculation. The measurements are tested on a behavioural
stand-in in `tests/bias.test`. The rows are in `signoff/bias.toml`:

| row | figure | bound |
|---|---|---|
| `bias_iref` | I_ref over q I_spec(pl) | 0.9 to 1.3 |
| `bias_gb` | I_ref/(n UT) | 229.3 to 366.8 nS, √1.6 either side of 290 nS |
| `bias_unit` | I_ref at ff_85 | 12.59 to 13.91 nA, the table's unit ± 5 % |
| `bias_vdd` | the larger move of I_ref at 1.08 and 1.32 V | ≤ 10 % |
| `bias_startup_current` | SU and SC after start-up | ≤ 15 nA, 5 % of the share |
| `bias_supply` | supply less the P outputs | ≤ 300 nA |
| `bias_nl_floor` | least `nl` current, ff_85 | ≥ 7.6 nA |
| `bias_start`, `bias_start_end` | last time outside ± 10 %; end over the operating point | ≤ 1 000 µs; 0.99 to 1.01 |
| `bias_branch_sigma` | σ of one output branch, 30 samples, tt_0 | 0.744 to 1.488 %, 0.7 to 1.4 of 1.063 % |

A row holds one corner at a time, so the spread of I_B/(n UT) is held by a band: six values
inside √1.6 either side of 290 nS, the geometric middle of the extracted cell's values, are
within 1.6 of each other.

## Results

The figures come from `signoff run signoff/rx.toml` at 42196e4, on the extracted cell. Every row
holds at every corner.

| figure | tt_0 | tt_85 | ff_0 | ff_85 | ss_0 | ss_85 |
|---|---|---|---|---|---|---|
| I_ref (nA) | 8.454 | 12.221 | 8.616 | 13.252 | 8.276 | 11.578 |
| iph (nA) | 9.686 | 13.460 | 9.853 | 14.544 | 9.505 | 12.790 |
| n of an `ml` pair unit | 1.319 | 1.354 | 1.317 | 1.360 | 1.320 | 1.352 |
| I_ref/(n UT) (nS) | 272.4 | 292.4 | 278.1 | 315.8 | 266.3 | 277.5 |
| hand q I_spec/(n UT) (nS) | 235.0 | 270.1 | 258.4 | 290.8 | 219.4 | 255.0 |
| I_spec(pl) (nA) | 2.057 | 3.183 | 2.258 | 3.442 | 1.923 | 3.000 |
| I_ref over q I_spec | 1.159 | 1.083 | 1.076 | 1.086 | 1.214 | 1.088 |
| larger move from 1.2 V, at 1.08 or 1.32 V (%) | 0.78 | 1.32 | 1.33 | 1.97 | 0.73 | 1.24 |
| start-up current (pA) | 0.45 | 15.8 | 1.40 | 51.7 | 0.18 | 7.66 |
| supply less outputs (nA) | 25.4 | 36.6 | 25.9 | 39.6 | 24.8 | 34.7 |
| start-up: 90 % reached (µs) | 7.3 | 7.1 | 6.6 | 6.5 | 7.8 | 7.8 |
| start-up: within ± 10 % (µs) | 234 | 209 | 227 | 185 | 238 | 222 |

I_ref/(n UT) spreads 1.19 over the six corners, against 1.33 by the hand formula and 1.6
allowed. I_ref(ff_85)/I_ref(tt) is 1.57 against tt_0 and 1.08 against tt_85. The supply is
3 I_ref within 0.5 % at every corner (25.4 nA hand, 25.4 nA simulated at tt_0; 39.8 and 39.6 nA
at ff_85), 13 % of the share of 300 nA. The start-up current is the `cp` unit's V_GS = 0
current, 42.5 pA by the units fixture at ff_85 against 51.7 pA here, where SU's drain sits 1 V
below its source rather than the fixture's 0.3 V. The start-up passes 90 % of I_ref within 8 µs,
while vdd still rises, peaks at 194 to 280 nA and is within 10 % after 185 to 238 µs, slowest at
ss_0, against the hand estimate of a few hundred µs.

One output branch has σ 1.020 % over 30 samples at tt_0 against 1.063 % by hand (0.96): the
threshold term 0.348 mV times the `ml` unit's gm/I of 30.27 /V at 8.45 nA
(`gm-over-i tt_0 p ml 8.45n`), and the kit's width and current-factor errors. The reference
itself has σ 14.2 % over the same samples (8.74 nA mean, 5.65 to 10.94 nA), which moves every
output alike (`plan:bias:iref_sigma`). It comes from the `nl` mirror: each of its devices is
0.5 µm wide, so the kit's 4 nm width error is 0.8 % a device, and 25 µm² gives 0.78 mV of
threshold. The study deck shows how much the core takes of it: a mirror device 1 % wide moves
I_ref by 2.1 to 4.4 % in branch A and by 1.7 to 3.8 % in branch C, most at ss_0, against 1.44 and
1 % for both devices deep in strong inversion. A wider and longer N unit for the mirror would
halve both terms. At ff_85 a part 3σ low carries about 7.6 nA in its `nl` devices, the 20-times
floor.

### Crossings

`bias_dc`, the block's shortest bench, was run at every crossing corner of
`signoff/crossings.toml`, outside CI, on the tree of eaf7d48 (the cell and deck of 42196e4):

    for c in ff_85_lv ff_85_capwcs ss_0_capbcs sf_0 fs_85; do
      signoff sim signoff/crossings.toml bias_dc --corner $c
    done

Every row of the bench holds. I_ref is 13.02 nA at ff_85_lv, 8.57 nA at sf_0 and 12.18 nA at
fs_85, and I_ref/(n UT) 310.7, 276.2 and 291.1 nS, inside the band. The block has no capacitor in
its current path, so ff_85_capwcs and ss_0_capbcs equal ff_85 and ss_0. At ff_85_lv the bench's
nominal supply is 1.08 V, so its move to 1.32 V is 3.81 %. The start-up bench was also run at
ff_85_lv, sf_0 and fs_85: within ± 10 % after 189, 231 and 209 µs.

## Supply and area

The block draws 3 I_ref from vdd, 24.8 to 39.6 nA, against its share of 300 nA at ff_85; its
outputs' currents are their consumers'. The area is 7 247 µm² against 5 000 µm²
(`plan:area:bias`), with 30 PSP instances and one `cap_cmim`.
