# ota_wr: wide-range OTA with cascode mirrors

`ota_wr` is Mead's wide-range transconductance amplifier with cascode current mirrors (the
reference thesis, section 4.4.3 and its figure 4.12, "transconductance amplifier with cascode
current mirrors"), with a P-input pair. The receiver uses it for Gm1 and Gm2 of the phase filter,
both lowpass integrators and both splitter stages (architecture, section 3.3). Two instances are
drawn and signed off: `ota_wr_s1` without degeneration and `ota_wr_s2` with one diode in each
source.

## Circuit

The schematic is `blocks/ota_wr/ota_wr.spice`, written by hand. Every device is one unit of the
library, `wi` (16/5 µm) for the pair and the degeneration diodes and `ml` (4/20 µm) for the mirrors.

| part | devices | notes |
|---|---|---|
| tail mirror | P `ml`, 1 unit in, 2 units out | ib sinks I_B/2, the tail carries I_B |
| input pair | P `wi`, 2 units a side, n-well at the tail | 160 µm² a side |
| degeneration (`ota_wr_s2`) | P `wi` diode, 2 units a side, n-well at the tail | D = 1 + n |
| N cascode mirrors, 2 | stacked diodes, lower devices 2 `ml` units, cascodes 1 unit | one per side |
| P cascode mirror | stacked diodes, lower devices 2 `ml` units, cascodes 1 unit | turns side B's current to the output |

Each row ends in a dummy at both ends, tied off. The output current is I(inn side) − I(inp side),
so out rises with inp.

| port | direction | function |
|---|---|---|
| inp, inn | in | inputs, 0.185 to 0.615 V in the receiver |
| out | out | current output |
| ib | in | bias: sinks I_B/2 |
| vdd, vss | supply | 1.2 V, ground |

With the pair in weak inversion, gm = I_B/(2 n UT D) and the current is a tanh of
v_d/(2 n UT D). The tanh's slope falls to 70 % at v_d = 1.2302 n UT D, which is the linear range
used below. In `ota_wr_s2` each input device's source sits one diode below the tail, and with the
wells at the tail this gives D = 1 + n, about 2.2 to 2.3.

A D of exactly 3 would need each input device and two diodes a side in wells of their own, and the
tail would sit at v_in + 3 V_SG, 1.18 V at tt_0 for an input at 0.4 V, which leaves the tail mirror
no room at 1.2 V. The architecture asks D of about 1.2·G for Gm1 and 0.6·G for the first
integrator, so an instance between D = 1 and 1.5 is the one the filters will need. It stands in
`signoff/pending` as `plan:cell:ota_wr_d3`.

## Layout

`blocks/ota_wr/ota_wr.tcl` draws both cells from five tilings of `tiles::plan`: the tail
(`ota_wr_tail`), the pair (`ota_wr_pair_s1`, `ota_wr_pair_s2`), the N mirrors (`ota_wr_nmir`) and
the P mirror (`ota_wr_pmir`). Ports are on Metal4. Both cells pass signoff's drc, lvs and pex.
`ota_wr_s1` is 9 003 µm² with 37 devices and `ota_wr_s2` 9 402 µm² with 41, against the
architecture's share of 2 500 µm² an instance (`plan:area:ota_wr`).

## Benches

| bench | measures |
|---|---|
| `benches/ota_wr_gm.spice` | gm and linear range against the hand values, with n fitted on one pair unit in the same run |
| `benches/ota_wr_dc.spice` | DC gain gm/gout, output range (gain ≥ 60 dB), input range (gm ≥ 90 % of its value at 0.4 V) |
| `benches/ota_wr_offset.spice` | input offset without mismatch, and its σ over 30 samples |
| `benches/ota_wr_speed.spice` | follower-integrator with a 2.81 pF `cap_cmim`: time constant, overshoot, DC shift under the pulse train (figures only) |

The rows and the reasons for their bounds are in `signoff/ota.toml`. Each deck's header holds its
hand calculation.

## Results

Unless noted, the figures come from `signoff run signoff/rx.toml --only spec` at commit 588acb2,
on the extracted netlists, at the six corners and at I_B = 5, 20 and 100 nA.

### Transconductance and linear range

| figure | tt_0 | tt_85 | range over corners and I_B | row |
|---|---|---|---|---|
| `ota_wr_s1` gm at 20 nA | 352 nS | 251 nS | | |
| gm/I_B at 20 nA | 17.6 /V | 12.6 /V | | |
| gm over I_B/(2 n UT), `ota_wr_s1` | 1.00 | 0.96 | 0.82 (ff_85, 5 nA) to 1.00 | met |
| gm over I_B/(2 n UT (1 + n)), `ota_wr_s2` | 1.02 | 0.98 | 0.91 (tt_85, 5 nA) to 1.04 | met |
| linear range, `ota_wr_s1`, at 20 nA | 34.9 mV | 45.7 mV | ratio to 1.2302 n UT: 0.95 to 1.02 | met |
| linear range, `ota_wr_s2`, at 20 nA | 75.0 mV | 100.3 mV | ratio to 1.2302 n UT (1 + n): 0.90 to 1.05 | met |

The linear-range ratios come from the same command at 1112322, where the hand value's constant was
corrected from 1.2154 to 1.2302 (2·acosh(1/√0.7)); no circuit changed. The fitted n is 1.20 to
1.28. D measured as the ratio of the two linear ranges is 2.15 at tt_0 and
2.20 at tt_85, against 1 + n = 2.21 and 2.24. The gm ratio drops to 0.82 at 85 °C and 5 nA because
the N mirrors lose gain there (below).

### Offset

| figure | `ota_wr_s1` | `ota_wr_s2` |
|---|---|---|
| hand σ (bench header) | 0.708 mV | 1.52 mV |
| σ, 30 samples, tt_0, extracted | 0.501 mV (0.71 of hand) | 1.440 mV (0.95) |
| σ, 300 samples, tt_0, schematic | 0.722 mV (1.02) | 1.435 mV (0.94) |
| systematic, 0 °C | −0.20 to +0.10 mV | −0.44 to +0.19 mV |
| systematic, 85 °C, 5 nA | −7.0 mV (ff_85) | −13.3 mV (ff_85) |

The 300-sample figures come from `signoff sim signoff/rx.toml ota_wr_offset --corner tt_0
--schematic --samples 300` at 588acb2. The extracted 30-sample σ of `ota_wr_s1` sits just inside the
window's lower edge (0.496 mV). With 30 samples the estimate scatters by about 13 %, and the
300-sample run agrees with the hand value within 2 %. The N mirrors dominate: each weighs 0.436 mV
against the pair's 0.246 mV, because weak-inversion mirrors count at full weight (DR-20).

### Gain and ranges

| figure | 0 °C | 85 °C | bound | row |
|---|---|---|---|---|
| gain, `ota_wr_s1` | 56.2 (ff_0, 5 nA) to 73.1 dB | 32.6 (ff_85, 5 nA) to 62.4 dB | ≥ 60 dB | missed |
| gain, `ota_wr_s2` | 49.7 (ff_0, 5 nA) to 66.2 dB | 26.9 to 55.7 dB | ≥ 60 dB | missed |
| output range, `ota_wr_s1` | from 0.189 to 0.304 V up to 0.50 to 0.88 V | none below 100 nA | 0.185 to 0.615 V | missed |
| input range, `ota_wr_s1` | from 0.06 to 0.18 V up to 0.80 to 1.00 V | from 0.05 to 0.14 V up to 0.87 to 1.08 V | 0.185 to 0.615 V | met |
| input range, `ota_wr_s2`, upper end | 0.431 V (ss_0, 100 nA) to 0.824 V | 0.577 V (ss_85, 100 nA) to 1.038 V | ≥ 0.615 V | missed |

The gain, the output range and the offset at 85 °C all miss for one cause. At 1 to 25 nA a unit,
an `ml` unit of `sg13_lv_nmos` sits at a V_GS of 0 to 100 mV at 85 °C. About 2 nA flows in one unit
at V_GS = 0 at tt_85. A stacked-diode cascode mirror holds its lower devices at V_DS = V_GS, so at
85 °C they sit below 4 UT, in the region where their current still depends on V_DS, and the cascodes
no longer shield them. The mirror's output conductance rises, and the input and output lower
devices settle at different V_DS, which gives the systematic offset. At 0 °C the lower devices sit
at about 3.3 UT and the OTA mostly meets its rows. The same cause gave the `nmir14_x2` sample
+3.6 % of ratio error at ff_85 at 25 nA a unit. At 125 nA a unit, which the rule of 20 times the
V_GS = 0 current asks of an `ml` unit, it meets its row (Characterisation of the sample cells,
section The N mirrors' current).

The study *The OTA's N devices at 85 °C* (`doc/studies/ota_n_devices.md`) measured the `ml` N
unit's Early voltage at about 2 V, which also bounds the gain at 0 °C, and tried a folded-cascode
arrangement in which only P devices mirror the signal. The trial keeps the offset within ±0.4 mV
at every corner and raises the gain at 85 °C and 5 nA by about 26 dB, at 1.8 times the supply
current. It is not drawn. The misses stand in `signoff/pending` with these causes.

The upper end of `ota_wr_s2`'s input range is lower than `ota_wr_s1`'s by one diode's V_SG, because
the diode sits between the tail and the input device. A smaller D or a tail of `wi` units would
raise it.

### Crossings

The three benches were run once at every crossing corner of `signoff/crossings.toml`, outside CI,
at 588acb2:

    for b in ota_wr_gm ota_wr_dc ota_wr_offset; do
      for c in ss_0 ff_85_lv ff_85_capwcs ss_0_capbcs sf_0 fs_85; do
        signoff sim signoff/crossings.toml $b --corner $c
      done
    done

The OTA misses at ff_85_lv, ff_85_capwcs and fs_85 as it does at ff_85, by the same cause. One miss
is new. At sf_0 and 100 nA the lower end of `ota_wr_s1`'s input range is 0.2195 V against 0.185 V
(0.180 V at ss_0): slow N-MOS raises the mirror diodes, so the pair's drains rise and the pair
leaves saturation at a higher input. It stands in `signoff/pending` as `plan:crossing:ota_wr`.
These benches are DC sweeps, so the passive crossings equal their MOS corner.

### Follower-integrator

`ota_wr_speed` drives a 43.2 × 43.2 µm `cap_cmim` (2.81 pF) from `ota_wr_s1` as a follower. At
tt_0 and 5 nA the extracted cell settles with a time constant of 33.2 µs, f0 = 4.80 kHz, 0.96 of
the hand value I_B/(2 n UT)/(2π C). It overshoots a 2 mV step by 11.5 % at 5 nA, 17 % at 20 nA and
29 % at 100 nA. A first-order follower would not overshoot, so the OTA has inner poles not far
above f0 with this load. The large gates of the `ml` mirrors are the likely cause, which was not
checked. The phase filter's sizing must include the OTA's own phase. These figures come from
`signoff sim signoff/rx.toml ota_wr_speed --corner tt_0 --at ibias=5n,20n,100n` at 588acb2. The
same bench, timed, gives the simulation cost in `doc/ci-budget.md`.
