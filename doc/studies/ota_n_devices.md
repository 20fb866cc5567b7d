# The OTA's N devices at 85 °C

The unfolded `ota_wr` of step 2 (at 588acb2), whose N cascode mirrors carried the signal, missed
its gain, output-range and offset rows at 85 °C and at low bias. It was redrawn folded at a098f15
after this study (`doc/ota_wr.md`). This study asks why it missed, and whether another arrangement of the same units does better. It measures
the Early voltage of the N-MOS mirror unit, and it tries a folded-cascode arrangement of the OTA's
function in which only P-MOS devices mirror the signal.

## Runs

Both decks are plain ngspice decks at commit ab11be2, run in ngspice-45 on one thread from a run
folder outside the repository that held a copy of the kit's ngspice start-up file:

```sh
git -C $REPO show ab11be2:benches/study_nmos_early.spice > early.spice
ngspice -b early.spice | grep '^early'
for p in tt ff ss; do for t in 0 85; do for ib in 5n 20n 100n; do
  git -C $REPO show ab11be2:benches/study_ota_folded.spice \
    | sed "s/mos_tt/mos_$p/; s/^.temp 85/.temp $t/; s/^.param ibias = 5n/.param ibias = $ib/" \
    > f_${p}_${t}_$ib.spice
  ngspice -b f_${p}_${t}_$ib.spice | grep '^fold'
done; done; done
```

The figures of `ota_wr` itself come from `signoff run signoff/rx.toml --only spec` at 588acb2, on
the extracted netlists.

## Early voltage of the `ml` N unit

`benches/study_nmos_early.spice` holds one `ml` unit (4/20 µm) and four in series, with the drain
at 0.3 V, and gives V_E = I/g_ds from a 10 mV step of the drain, at tt.

| V_GS | one unit, 0 °C | four in series, 0 °C | one unit, 85 °C | four in series, 85 °C |
|---|---|---|---|---|
| 0 V | 97 pA, 2.1 V | 22 pA, 7.8 V | 2.7 nA, 2.3 V | 0.63 nA, 9.0 V |
| 0.05 V | 0.55 nA, 2.1 V | 0.13 nA, 8.5 V | 10 nA, 2.3 V | 2.3 nA, 8.9 V |
| 0.10 V | 3.1 nA, 2.0 V | 0.71 nA, 8.4 V | 33 nA, 2.4 V | 7.8 nA, 8.8 V |
| 0.15 V | 17 nA, 2.1 V | 3.8 nA, 8.3 V | 94 nA, 2.9 V | 22 nA, 9.0 V |

Two facts follow. At 85 °C one unit carries 2.7 nA at V_GS = 0, so at the OTA's currents (1 to
25 nA a unit) its V_GS is 0 to 100 mV, under 4 UT (124 mV). A stacked-diode cascode mirror holds
its lower devices at V_DS = V_GS, so at 85 °C they are not saturated and the cascode cannot shield
them. And at any temperature the unit's V_E is only about 2 V, so its intrinsic gain V_E/(n UT)
is about 55 to 70. One cascode level in this kit gives a gain of about V_E²/(n_P n_N UT²), which
is 73 dB at 0 °C for 2 V, and `ota_wr_s1` reaches 71 to 73 dB at 0 °C at 20 and 100 nA. Four units in series raise
V_E about fourfold and V_GS by n·UT·ln 4, about 55 mV at 85 °C.

## A folded-cascode trial

`benches/study_ota_folded.spice` keeps `ota_wr`'s tail, pair, degeneration and P output mirror.
Each pair drain folds into an N sink of four `ml` units in series, whose gate comes from a diode of
the same kind at I_B, so the sinks need no accurate mirror. An N cascode (one `ml` unit, gate from
a P `ml` diode at I_B) carries I_B minus the pair's current up to the P mirror. Only P devices
mirror the signal, and a P `ml` unit sits at a V_SG near 0.27 V at 10 nA and 85 °C. The trial
draws 4.5 I_B from the supply against 2.5 I_B for `ota_wr`.

Gain at 0.4 V in and out, and systematic offset, at 5 nA:

| corner | unfolded gain | trial s1 gain | unfolded offset | trial s1 offset | degenerated twin's gain | trial s2 gain |
|---|---|---|---|---|---|---|
| tt_0 | 62.4 dB | 80.0 dB | −0.03 mV | +0.07 mV | 58.4 dB | 72.6 dB |
| tt_85 | 37.3 dB | 63.4 dB | −3.54 mV | −0.07 mV | 30.4 dB | 56.6 dB |
| ff_0 | 56.2 dB | 73.9 dB | −0.20 mV | +0.15 mV | 49.7 dB | 69.2 dB |
| ff_85 | 32.6 dB | 58.9 dB | −7.00 mV | −0.05 mV | 26.9 dB | 53.5 dB |
| ss_0 | 71.4 dB | 76.9 dB | +0.02 mV | +0.04 mV | 61.7 dB | 73.2 dB |
| ss_85 | 41.4 dB | 65.2 dB | −1.68 mV | −0.08 mV | 34.2 dB | 57.7 dB |

Over all 18 runs of the trial (six corners, 5, 20 and 100 nA) the offset of s1 lies within
−0.08 to +0.15 mV and that of s2 within −0.17 to +0.37 mV, and the gain of s1 reaches 60 dB
everywhere but ff_85 at 5 nA (58.9 dB). The gain of s2 stays under 60 dB at 85 °C and 5 nA (53.5
to 57.7 dB), because its degeneration halves gm against the same output conductance.

## What follows

- The systematic offset at 85 °C is a property of N-MOS mirrors in this kit at these currents, not
  of the tiling. An arrangement in which only P devices mirror the signal removes it, at 1.8 times
  the supply current.
- The gain is bounded by the `ml` unit's V_E of about 2 V. Longer N devices (units in series) raise
  it, at the cost of area, which `ota_wr` already exceeds (9 003 µm² against 2 500 µm²).
- Any cascoded output needs two saturated devices between the output and vss, 8 UT or more: 0.19 V
  at 0 °C and 0.25 V at 85 °C. The output-range rows ask for 0.185 V, which no cascoded output
  reaches. The splitter's stage, whose output vp reaches 0.185 V (splitter swing study), needs a
  plain output stage, or the budget must keep vp above about 0.25 V.
- The trial does not cover mismatch (its sinks add to the offset σ), area, noise or speed, and it
  has no layout. Choosing the OTA's topology for the receiver is left to the next step.
