# Background move at the photoreceptor

How far does vph move when the room light moves over the whole background range, 30 nA to 3 µA,
and does the log receptor follow such a move in 10 ms? The swing rule of the architecture
(sections 3.1 and 7) first counted only the pulse, and the second review of the plan (case 1,
DR-16) asked what the move adds.

## Run

The N-MOS source-connected log receptor of architecture, section 3.1, is simulated at
W/L = 20/1 µm, the size that section measured. Neither library unit is a log element, because
`wi` is 16/5 and `ml` is 4/20. The drain is at VDD, the gate at 1.2 V or 1.0 V and the bulk at
VSS, and PH carries 0.5 pF. At each corner the deck takes DC points at 30 nA, 60 nA, 3 µA and
15 µA, then a 31 ms transient with a 10 ms ramp from 30 nA to 3 µA, a hold, and a 10 ms ramp back
down.

The deck is `benches/study_case1_background.spice` at commit 6865e06. It ran in ngspice-45 with
the kit's `cornerMOSlv.lib` on one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`), from a run
folder outside the repository that held a copy of the kit's ngspice start-up file. The deck covers
0 and 85 °C itself, and the loop below sets the process corner:

```sh
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
for p in ss tt ff; do
  git -C $REPO show 6865e06:benches/study_case1_background.spice \
    | sed "s/mos_ss/mos_$p/" > c1_$p.spice
  ngspice -b c1_$p.spice > c1_$p.log
done; grep '^c1 ' c1_*.log
```

## Results

Move of vph with the gate at 1.0 V. The column mV/e is the slope per e-fold of current, and P4 is
the excursion of a 4× pulse on 3 µA, taken as a DC difference.

| Corner | vph at 30 nA | vph at 3 µA | Move (DC) | Move in a 10 ms ramp (rise / fall) | mV/e | P4 (4×, 3 µA) |
|---|---|---|---|---|---|---|
| ss_0 | 0.816 V | 0.699 V | 117.1 mV | 117.1 / 116.9 mV | 25.4 | 54.7 mV |
| ss_85 | 0.910 V | 0.760 V | 149.5 mV | 149.5 / 149.1 mV | 32.5 | 70.3 mV |
| tt_0 | 0.856 V | 0.738 V | 118.1 mV | 118.1 / 117.9 mV | 25.7 | 54.6 mV |
| tt_85 | 0.949 V | 0.799 V | 150.4 mV | 150.4 / 150.0 mV | 32.6 | 70.1 mV |
| ff_0 | 0.893 V | 0.774 V | 118.3 mV | 118.3 / 118.0 mV | 25.7 | 54.3 mV |
| ff_85 | 0.985 V | 0.835 V | 150.4 mV | 150.4 / 150.1 mV | 32.7 | 69.6 mV |

With the gate at VDD the move is within 1 mV of these figures at 0 °C. At 85 °C it is 2 to 4 mV
smaller at ss and tt, and 142 mV at ff_85, where V_DS is only 47 mV at 30 nA.

## What follows

The receptor follows a 10 ms ramp without lag in both directions, so the whole move reaches the
splitter. The move is about 117 mV at 0 °C and 150 mV at 85 °C, and these are the figures the
architecture's swing rule now uses (section 3.1). The second review's hand figure of 125 mV at
ss_0 was slightly high, and it leads to the same result. The low V_DS at ff_85 with the gate at
VDD is why the receptor's gate is biased below VDD.

The study *Splitter swing under a background move* carries these figures through the splitter.
