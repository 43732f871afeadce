# rawley-flash

rawley-flash is a baseband delta-sigma modulator IP on IHP SG13G2 for the I and Q channels of a low-IF receiver. Each channel is a second-order feedforward switched-capacitor loop with a 100 kHz band, clocked at 6.4 MHz (OSR 32). A 3-bit flash quantizer of seven dynamic latch comparators is fed by a passive capacitive summer, with thresholds from an rppd ladder. Full scale is +-0.4 V differential, and the channel runs from 1.08 to 1.32 V between -40 and 85 C. Every block is a hand-written SPICE subcircuit of the kit's devices under design/.

```
             +------------------------------ summer ------------------------------+
             |                                                                     |
 inp/inn --+-+--> integrator1 --x1--+--> integrator2 --x2--+                       v
           |        (ota1, DAC)     |        (ota2)        +--> Cu, C1, C2 --> sp/sn
           |            ^           +----------------------+           |
           |            |                                              v
           |        sel[6:0] <------ q[6:0] <-- 7 comparators <-- ladder taps t1..t7
           |                                        ^                 (vqrefp, vqrefn)
   clk --> clock_gen: p1, p1d, p2, p2d, ckq, p2r ---+
```

The datasheet (doc/datasheet.md) gives the loop, the blocks, the ports, the timing and the budgets.

## Results

RESULTS_TABLE

## Use

On a fresh machine with the kit in $PDK_ROOT, ngspice and signoff on the PATH (`bash .ci/run` installs pytest first and then runs `make test`):

| Command | What it does |
|---|---|
| `make modulator` | the main job: the whole channel at the typical corner from a supply ramp, printing the mean code error and power (CORNER=ss_cold for another corner) |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items of signoff/pending |

`make bench BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner, and `make overload CORNER=tt` runs the overload recovery bench, which takes too long for CI.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the benches in signoff/dsm.toml at each corner, with mismatch samples where a row asks for them. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row with its best figure and every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file |
| bench/ | ngspice testbenches, one for each row and a few of our own |
| scripts/ | the channel's post script (mean code and power) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, cases written here (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, design review and design failures |
