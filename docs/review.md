# Design review: where each finding is handled

For each finding of the plan's design review (the design-review document of the plan, one round
before any issue), the test or run in this project that shows it handled, or the step of the
order of work (architecture, section 12) that will. "Open" rows also stand in `signoff/pending`.

| id | finding (short) | shown by | status |
|---|---|---|---|
| DR-1 | sign of the pulse along the path | a sizing test of the path's sign; the comparator bench "OUT rises within the pulse" | open, steps 5 and 9 |
| DR-2 | nothing shifts vph to the P-input range | splitter bench: vp and vn at vref from 10 nA to 50 uA | open, step 7 |
| DR-3 | row 3 must be measured from PH, with nothing added inside the block | offset bench on a copy with a planted Gm1 offset | open, step 10 |
| DR-4 | the cycle rule passed an inverted or late OUT | tcltest cases of the edge counter: inverted train, late by a pulse width, rise just past t_dmax | open, step 10 |
| DR-5 | large pulses leave the OTAs' range | budget report of signed swings per node and corner; dc_shift row | open, steps 5 and 10 |
| DR-6 | CI and faults ran on layouts never drawn | `make test` depends on `layout`; `.ci/run` on a clean clone draws all ten cells before `signoff run` (run of this step, below) | handled for step 1; the faults' `build = "make layout"` comes with steps 3, 8, 9 |
| DR-7 | P-diode photoreceptor leaves saturation or weak inversion | photorec rows: slope at 30 nA ff_85 and 15 uA ss_0, V_DS at 10 nA | open, step 6 |
| DR-8 | G does not divide the offsets; area and topology must | first figures: the pair's and mirrors' sigma over 30 seeds against the hand value (`signoff/char.toml`, docs/characterisation.md); the OTA's sigma per instance. Found on the way: the kit's 3.9 and 2.2 mV*um are one device's sigma, so a pair's A_VT is sqrt(2) larger (5.52, 3.11 mV*um), and every sigma of the plan's budget that used them as a pair's is sqrt(2) low; and a bare N mirror at L = 20 um misses its ratio by 16-37 % with 0.4 V between its drains, so the OTA's cascodes are needed | partly, step 1 (pair, mirrors); open, steps 2 and 5 |
| DR-9 | falling trip below the offset lets OUT rest high | idle row with OUT forced high (see also the second review's case 2) | open, step 10 |
| DR-10 | a listed miss could let its row read as a pass | `tests/run.sh` prints `signoff/pending` and `tests/misses` on every run; a miss in a gating measurement adds a `measure:NAME` pending row | handled in the runner; no measurement miss exists yet |
| DR-11 | CI count had no time per simulated period | seconds per period measured on the extracted OTA (`docs/ci-budget.md`) | open, step 2 (pending `plan:budget:ci`) |
| DR-12 | phase-filter capacitor as small as pf_out's parasitics | phase row on the extracted netlist; sizing f0 against simulated f0 | open, step 8 |
| DR-13 | issues bundled too much | one deliverable an issue | handled by the order of work; step 1 held to its frame and first cells |
| DR-14 | supply shares met at tt fail at ff_85 | supply row at ff_85; bias row I_ref(ff_85)/I_ref(tt) | open, steps 6 and 10 |

The run that shows DR-6: `bash .ci/run` on a clean clone of main at commit ed7c650, with HOME
unset: all ten cells drawn before `signoff run`, 73 passed, 0 failed, 9.4 s wall on 8 cores.
