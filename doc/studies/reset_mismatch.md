# Mismatch samples across reset

Does a mismatch sample survive `alterparam` and `reset`? The offset bench's trim search
(architecture, section 2) expects it to, because each step of the search must see the same part.
The question came up while the study *Mismatch of the hysteresis width* was run.

## Run

The deck holds one 1:1 N-MOS mirror (10/10 µm, both drains at the same voltage) with the kit's
mismatch models at tt and 27 °C. Sample 5 is drawn with `setseed 5` and `mc_source`, and its ratio
is printed at 20 nA. The input current is then changed by `alterparam` and the circuit reloaded
by `reset`, first without and then with `setseed 5` before each reset.

The deck is `benches/study_reset_mismatch.spice` at commit 2af1b99, run in plain ngspice as:

```sh
ngspice -b study_reset_mismatch.spice | grep '^rs '
```

## Results

| Step | Ratio at 40 nA | Ratio at 20 nA |
|---|---|---|
| sample 5 as first drawn | | 0.997276 |
| `alterparam` and `reset`, no `setseed` | 1.0304 | 1.00476 |
| `setseed 5` before each `reset` | 0.997335 | 0.997276 |

In ngspice-45 with these models `reset` re-reads the netlist and draws the mismatch again. With
`setseed N` before every `reset`, sample N is reproduced.

Under `signoff sim` the sample is kept. The deck `benches/study_reset_signoff.spice` runs the
same operating point before and after two resets, and its header gives the scratch configuration
that lists it as bench `rs`. It was run on the main line after this study was merged, as:

```sh
signoff sim CONFIG rs --corner tt_0 --samples 3
```

| Figure | Range over 3 samples | σ |
|---|---|---|
| ratio_a, before two resets | 1.1635..1.1878 | 0.0126 |
| ratio_c, after them | 1.1635..1.1878 | 0.0126 |

The commit of that run was not recorded. The deck entered the main line in f93660e.

## What follows

signoff restores each sample's seed itself, as its manual says. The offset bench (order of work,
step 10) runs under signoff and keeps its sample. A plain-ngspice copy of its trim search must
call `setseed` before each step.
