# photorec: N-MOS log receptor

`photorec_ntap` is the receiver's photoreceptor: the N-MOS source-connected log element of the
architecture (section 3.1, Photoreceptor), with its gate bias, inside an n-well guard ring. The
log element ML has its drain at vdd, its source at PH (the photodiode's cathode) and its gate at
`ib`. It carries the photocurrent, so in weak inversion vph falls by UT ln 10 a decade, and each
light pulse of amp a lowers vph by about UT ln(1 + a). A P-diode would not serve the whole range
at 1.2 V (design review, DR-7). The N element stays saturated because V_DS = vdd − vph, provided
its gate sits below vdd: at gate = vdd its V_DS at 10 nA and ff_85 would be about 50 mV, under
4 UT.

## Circuit

The schematic is `blocks/photorec/photorec.spice`, written by hand. Every device is one unit of
the library.

| part | devices | unit | notes |
|---|---|---|---|
| log element | ML | N `lg` 20/1 µm | drain vdd, gate ib, source ph |
| gate bias diode | PD | P `cp` 1/5 µm | source vdd, gate and drain ib |
| gate capacitors | C1, C2 | P `wi` 16/5 µm | gate ib; source, drain and n-well at vdd |

Each of the three rows ends in a dummy at both ends, tied off: 4 devices and 6 dummies, 10 PSP
instances. The `lg` unit was added for this block. It is the study's element (W/L = 20/1 µm) as
one finger, so the receptor costs one instance, and its n and I0 are in the units fixture.

| port | direction | function |
|---|---|---|
| ph | in | the photodiode's cathode; vph |
| ib | bias | the log element's gate: the bias block draws I_b = 10 nA out of it |
| vdd, vss | supply | 1.2 V, ground |

The gate sits one V_SG of PD below vdd, and PD carries I_b. So vdd − vph = V_SG(PD) + V_GS(ML),
and V_GS(ML) is close to zero at 10 nA. The units fixture's `cp` fit at ff_85 (n = 1.289,
i0 = 47.1 pA) gives V_SG = n UT ln(I_b/i0) = 213 mV, about 6.9 UT. Because the gate follows vdd,
V_DS does not depend on the supply. At ss_0 the gate falls to 0.81 V, and vph at 10 µA to
0.49 V, which leaves the element saturated but puts vph below the 0.7 to 1.15 V of the
architecture's plan (section 3.1). The splitter couples vph through capacitors, so its level is
not passed on.

`ib` must be an `nl` output of the bias block's N mirror, drawing I_b = 10 nA to vss. That device
carries 26 times its V_GS = 0 current at ff_85 and sits at V_DS = vdd − V_SG(PD), 0.81 to 0.98 V.
A current fed into the block would need a diode and a sink of its own, two `nl` slots of
51.46 µm and their dummies, more than the whole block's share of area. I_b sets only the
headroom. Half of it lowers V_SG by n UT ln 2, 28 mV at 85 °C, against the 2.4 UT (74 mV) that
V_DS has above 4 UT at ff_85. So by the hand law the V_DS row holds down to about 2 nA.

PD alone would leave the gate at n UT/I_b, about 3 MΩ. When vph falls, ML's gate capacitance
then pulls the gate down with it, and vph falls further until PD restores the gate. C1 and C2
hold the gate. Their channel is at vdd and their gate only V_SG(PD) below it, so the two pass
11 pA (ss_0) to 62 pA (ff_85) of gate current into ib, under 1 % of I_b. An N unit from ib to
vss would hold the gate in full inversion, but a `wi` N unit with 1.0 V on its gate passes
2.5 nA (ss_0) to 66 nA (ff_85) through the thin oxide, up to several times I_b. The study deck
`benches/photorec_study_gate.spice` gives these currents and the drops at 3 µA, where the
element is fastest (ngspice -b at e6a835b, each corner set by the deck's `.lib` and `.temp`
lines):

| gate | 1× pulse, tt_0 | ff_85 | ss_0 | leak, tt_0 | ff_85 | ss_0 |
|---|---|---|---|---|---|---|
| held by an ideal buffer | 21.22 mV | 27.14 mV | 21.11 mV | 2.243 mV | 2.869 mV | 2.230 mV |
| PD alone | 29.51 | 39.58 | 29.14 | 3.018 | 4.034 | 2.975 |
| PD and one `wi` unit | 22.71 | 29.37 | 22.53 | 2.376 | 3.068 | 2.356 |
| PD and two `wi` units (drawn) | 22.03 | 28.36 | 21.89 | 2.316 | 2.978 | 2.298 |

With PD alone the 1× pulse and the leak grow by 33 to 46 %. With two units they are 3.0 to 4.5 %
above the held gate, and at 30 nA the difference is under 1.5 %.

### The N-MOS rule

Every N device carries at least 20 times its V_GS = 0 current at ff_85, or is a cascode or switch
whose gate is driven (architecture, section 3.1).

| device | current | how it stands against the rule |
|---|---|---|
| ML (`lg` log element) | the photocurrent, 10 nA to 15 µA | exception, below |
| N dummies | none | tied off |
| the bias block's `nl` output (not in this block) | I_b = 10 nA | 26 times its 0.38 nA |

ML is the exception. `tclsh sizing/size.tcl unit-floor n lg` gives 398 nA at V_GS = 0 at ff_85
(source on the body), so the rule would ask 8.0 µA. ML is a common-gate element, like a cascode
whose gate is driven: its gate is held by the bias, and the photodiode forces its current at the
source. Below its V_GS = 0 current its V_GS goes negative, and the body effect takes most of the
398 nA back. At 10 nA and ff_85 it runs at V_GS = −22 mV (gate 0.981 V, vph 1.003 V in the run
below). The rule protects saturation, and the row `photorec_vds` shows it: V_DS = 6.38 UT at
10 nA and ff_85, the least of the six corners (6.06 UT at ff_85_lv).

The P devices are under no such rule. PD carries I_b, 235 times its 42.5 pA at V_GS = 0 at
ff_85 (`unit-floor p cp`).

## Layout

`blocks/photorec/photorec.tcl` draws three tilings of `tiles::plan`, one for each unit:
`photorec_log` (ML), `photorec_bias` (PD) and `photorec_cap` (C1, C2). The log row stands at the
left. The capacitors sit 2 µm to its right, placed so that their vdd track lies level with the log
row's, and the bias diode sits over the capacitors, placed so that its gate track lies level with
ML's gate track. One straight piece of Metal2 then joins vdd and one of Metal3 joins the gate. The
bias diode's Metal4 gate spine drops onto the capacitors' gate track, and a Metal4 vertical over a
capacitor's gate joins the capacitors' vdd track to the diode's. The routed tilings are the cell
`photorec_core`, with the ports labelled on the tilings' own tracks: ph, ib and vss on the log
row, and vdd at the right-hand end of the capacitors' vdd track.

`tiles::ring_around` places the core in an n-well ring at vdd, `photorec_ntap`, and runs the vdd
track on to the ring. The ring's well collects the electrons that diffuse through the substrate
from outside the block (photo-generated elsewhere in the receiver, or injected by N devices), so
the only junctions that take substrate carriers into ph are ML's own source and the photodiode.
`checks/rings.tcl` finds the ring closed with its strap whole (272 contacts at most 0.50 µm
apart), and `checks/dummies.tcl` finds a dummy at both ends of the three rows (`make
check-layout`).

ML's diffusion is 20 µm high, and the log row's tap strap lies 0.58 µm above it, so its lower
edge would lie 20.58 µm from that tie, past LU.b's 20 µm. The row therefore has a second
substrate tap strip 0.35 µm below the diffusion, contacted under the dummies' columns at vss
(`tiles::bottom_tap` in `lib/draw.tcl`). `checks/latchup.py` finds every part of the cell's
N+Activ at most 10.465 µm from a tie, the hand figure (20 + 0.58 + 0.35) / 2 (`make
check-layout` in `.ci/run` on a clean clone at 9a5c131).

The cell is 40.78 × 28.78 µm, 1 174 µm² (the core 35.2 × 23.6 µm), and passes signoff's drc, lvs
and pex (`signoff run signoff/rx.toml` at 9a5c131). That is 17 % over the architecture's share of
1 000 µm² (`plan:area:photorec`). The ring takes about 340 µm² and the six dummies about
400 µm². None of the four devices is matched to another, so leaf cells without dummies would do,
but the tilers always draw them.

## Benches and rows

Both benches model the photodiode as the specification's stimulus does, a current out of PH
beside cj = 0.5 pF, and draw I_b out of ib through an `nl` output of an `nl` mirror fed with
10 nA, as the bias block would. That mirror delivers 10.9 to 11.3 nA. Each deck's header holds
its hand calculation.

| bench | measures |
|---|---|
| `benches/photorec_dc.spice` | vph from 10 nA to 10 µA, the slope a decade at 30 nA and 15 µA (from 0.9 and 1.1 times the current), V_DS at 10 nA, the supply; the study's receptor (gate held at 1.0 V) runs beside the block |
| `benches/photorec_pulse.spice` | the 1× pulse at 30 nA and 3 µA, the 4× pulse and the 0.08× leak at 3 µA (vph before the train less its least value over four pulses), the 10 to 90 % fall of the first pulse at 30 nA |
| `benches/photorec_study_gate.spice` | study, not a row: the drops with and without the gate capacitors |

`benches/photorec_fixture.tcl`, the pulse bench's post script, divides each drop by the figure
that the budget reads at the run's corner: the pulses by `sizing/photorec.fixture` and the leak
by the `leak_p_mv` of `sizing/window.fixture`, because the photoreceptor fixture has no leak
column. A corner that the fixtures do not hold fails the run. The rows are in
`signoff/photorec.toml`:

| row | figure | bound |
|---|---|---|
| `photorec_vds` | V_DS at 10 nA, in UT | ≥ 4 |
| `photorec_slope_30n` | slope at 30 nA over UT ln 10 | 0.9 to 1.1 |
| `photorec_slope_15u` | slope at 15 µA over the study receptor's | 0.9 to 1.1 |
| `photorec_pulse_30n`, `_pulse_3u`, `_pulse4_3u`, `_leak_3u` | drop over the budget's figure | 0.9 to 1.1 |
| `photorec_rise_30n` | 10 to 90 % fall at 30 nA | ≤ 2 µs |

The measurements are tested on log stand-ins in `tests/photorec.test`.

## Results

The figures come from `signoff run signoff/rx.toml` at 2b4c3cf, on the extracted netlist. Every
row holds at the six corners. `signoff run signoff/rx.toml` at 9a5c131 (in `.ci/run` on a clean
clone), on the layout with the bottom tap strip, gives the same worst figures to the table's
digits: V_DS 6.38 UT, slopes 1.055 and 0.994 of their
references, fall 0.693 µs.

| figure | tt_0 | tt_85 | ff_0 | ff_85 | ss_0 | ss_85 |
|---|---|---|---|---|---|---|
| vph at 10 nA (V) | 0.761 | 0.921 | 0.844 | 1.003 | 0.677 | 0.838 |
| vph at 10 µA (V) | 0.576 | 0.686 | 0.659 | 0.768 | 0.494 | 0.604 |
| gate ib (V) | 0.863 | 0.928 | 0.915 | 0.981 | 0.814 | 0.879 |
| V_DS at 10 nA (UT) | 18.67 | 9.04 | 15.14 | 6.38 | 22.22 | 11.72 |
| slope at 30 nA (mV/dec) | 57.13 | 72.37 | 57.15 | 72.24 | 56.66 | 72.09 |
| the same over UT ln 10 | 1.054 | 1.018 | 1.055 | 1.016 | 1.045 | 1.014 |
| slope at 15 µA (mV/dec) | 93.99 | 121.15 | 93.25 | 119.71 | 94.27 | 122.12 |
| the same over the study receptor's | 0.997 | 1.002 | 0.999 | 1.001 | 0.994 | 1.002 |
| 1× pulse at 30 nA (mV) | 17.33 | 21.96 | 17.33 | 21.92 | 17.18 | 21.87 |
| 1× pulse at 3 µA (mV) | 21.91 | 28.26 | 21.93 | 28.19 | 21.78 | 28.21 |
| 4× pulse at 3 µA (mV) | 56.90 | 73.56 | 56.84 | 73.20 | 56.69 | 73.64 |
| 0.08× leak at 3 µA (mV) | 2.307 | 2.969 | 2.310 | 2.964 | 2.290 | 2.960 |
| fall at 30 nA, 10 to 90 % (µs) | 0.556 | 0.693 | 0.556 | 0.691 | 0.553 | 0.691 |

At the ends of the range the 1× pulse is 17.2 to 22.0 mV at 30 nA and 21.8 to 28.3 mV at 3 µA,
and the leak at 3 µA is 2.29 to 2.97 mV. So the weakest pulse is 7.4 to 7.5 times the strongest
leak, and at 3 µA the pulse is 9.5 times the leak. The fall at 30 nA is 0.55 to 0.69 µs against
the hand value's 0.49 and 0.64 µs for a step into a bare 0.5 pF. The 200 ns edge of the light
adds about 0.02 µs (the same law integrated over the ramp, as `tests/photorec.test` does), and
the rest is ML's own capacitance at ph and its slope a little above UT ln 10.

### Against the budget's study figures

`sizing/photorec.fixture` held the study's receptor (the same element, gate at 1.0 V by an ideal
source) when the benches were first run (`signoff sim signoff/rx.toml photorec_pulse` on the tree
of 470d63a). The drawn block's drops were then 0.8 to 1.4 % above it at 30 nA, 2.6 to 3.9 % at
3 µA, 3.7 to 5.2 % for the 4× pulse, and the leak 2.4 to 3.4 % above the window fixture's, all
within 10 %. The difference is the gate's softness (section Circuit). The levels moved
further: vph is 2 % (ff_85) to 24 % (ss_0) lower than with the gate at 1.0 V.

So the fixture was regenerated from the drawn block (`tclsh sizing/fit/photorec.tcl` at 07ca5f7):
its deck now runs the block's schematic with the benches' bias mirror and their 20 ns step limit.
Against it the extracted block's pulses are 0.996 to 0.999. The leak row still reads the window
fixture's study figure (1.024 to 1.034), because the window study (`benches/study_window.spice`)
has the ideal receptor and was not rerun. The budget report was regenerated on the new fixture at
07ca5f7: Gm1's linear-range miss grows from −89.8 to −96.8 mV (`plan:budget:swings`).

### Crossings

`photorec_dc`, the block's shortest bench, was run at every crossing corner of
`signoff/crossings.toml`, outside CI, on the tree of 2b4c3cf:

    for c in ff_85_lv ff_85_capwcs ss_0_capbcs sf_0 fs_85; do
      signoff sim signoff/crossings.toml photorec_dc --corner $c
    done

Every row of the bench holds. V_DS at 10 nA is least at ff_85_lv, 6.06 UT: the gate follows vdd,
so the lower supply costs only the change in V_GS(ML). The slope at 30 nA is 1.017 (ff_85_capwcs)
to 1.048 (sf_0) of UT ln 10, and the slope at 15 µA 0.994 to 1.007 of the study receptor's. The block
has no capacitor of the kit's cap corners, so ff_85_capwcs and ss_0_capbcs equal ff_85 and ss_0.
`photorec_pulse` was also run at ff_85_lv, where every row holds (fall 0.69 µs, 1× pulse at 30 nA
21.94 mV). At sf_0 and fs_85 its post script fails, because the fixtures hold only the
specification's corners; the deck's own figures there are a 1× pulse of 17.22 and 22.01 mV at
30 nA and a fall of 0.55 and 0.69 µs.

## Supply and area

Beyond the photocurrent the block draws only I_b, 10 nA by design and 10.9 to 11.3 nA from the
benches' mirror. The gate capacitors' tunnelling flows from vdd into ib, so it is part of I_b,
and the rest of the supply, junction leakage, is under 3 pA (`supply_excess_na`). The architecture's share for the receptor is the photocurrent alone, so the
gate bias is 11 nA over it, 0.4 % of the receiver's 2.7 µA at ff_85. The area is 1 174 µm²
against 1 000 µm².
