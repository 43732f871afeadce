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

The datasheet in doc/ gives the loop, the blocks, the ports, the timing and the budgets.

## Results

This table is from the sign-off run of the previous revision (commit 787e2b2) and has not been redone for this one, whose quantizer leaves are drawn and extracted; the figures of this revision are in the Records note and in signoff/pending. Every value comes from one run of `signoff run signoff/dsm.toml` in a clean clone, as CI runs it, on the schematic with the kit's devices and estimated wire loads, at the worst of the corners tt, ss_cold, ss_hot and ff_hot that the row names. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | Worst value | Corner | Netlist |
|---|---|---|---|---|
| comparator_resolve_time | <= 10 ns | 1.17 ns | ss_cold | schematic |
| comparator_offset_sigma | <= 10 mV | 5.73 mV (sigma of 30 seeds) | ff_hot at 1.08 V | schematic |
| ota1_dc_gain | >= 60 dB | 63.5 dB | ss_hot | schematic |
| ota1_phase_margin | >= 60 deg | 63.0 deg | ff_hot | schematic |
| ota1_hold_phase_margin | >= 45 deg | 53.2 deg | ff_hot | schematic |
| ota1_cm_phase_margin | >= 45 deg | 74.4 deg | ss_cold | schematic |
| ota2_dc_gain | >= 60 dB | 62.6 dB | ss_hot | schematic |
| ota2_phase_margin | >= 60 deg | 79.9 deg | ff_hot | schematic |
| ota2_hold_phase_margin | >= 45 deg | 61.7 deg | ff_hot | schematic |
| ota2_cm_phase_margin | >= 45 deg | 82.4 deg | ss_cold | schematic |
| ota1_noise | <= 30 uV | 24.0 uV rms (.noise estimate) | ss_hot | schematic |
| dc_error_typical | <= 0.5 %FS | 0.00 %FS (mean level 0.5000) | tt | schematic |
| dc_error | <= 0.5 %FS | not measured at ss_cold, ss_hot, ff_hot (open) | tt only | schematic |
| power | <= 700 uW | 322.9 uW | tt | schematic |
| quantizer_threshold_error (own) | <= 0.25 LSB | 0.072 LSB | ss_cold | schematic |
| quantizer_reset_margin (own) | >= 1 ns | 6.77 ns | ff_hot | schematic |
| clock_nonoverlap (own) | >= 1 ns | 1.64 ns | ff_hot | schematic |
| model_sndr, model_sndr_stretch, model_agreement | >= 68 dB, >= 72 dB, <= 0.3 %FS | not built (open) |  | model |
| dwa_* rows | as locked | not built (open) |  | logic |

## Use

On a fresh machine with the kit in $PDK_ROOT, ngspice and signoff on the PATH (`bash .ci/run` installs pytest first and then runs `make test`):

| Command | What it does |
|---|---|
| `make modulator` | the main job: the whole channel at the typical corner from a supply ramp, printing the mean code error and power (CORNER=ss_cold for another corner) |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items of signoff/pending |

`make bench BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner, and `make layout` draws the three quantizer leaves into build/gds with KLayout's Python module ($PYTHON_EXE). The runs that are too long for CI are make targets whose figures the Records note in doc/ keeps:

| Target | Run |
|---|---|
| `make dc_inputs` | the channel at tt for DC inputs of -0.3, 0.05 and 0.3 V |
| `make overload CORNER=tt` | 1.25 times full scale for 64 clocks, then a -6 dBFS tone, with the recovery of x1 and x2 |
| `make overload_reference CORNER=tt` | the same tone without the overload, and the loop's path gains fitted from it |
| `make ota_mismatch` | both amplifier loop benches with 30 fixed-seed samples at ss_cold and ff_hot |
| `make crossings` | the quantizer, offset and channel benches at the corner crossings of signoff/records |

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the benches in signoff/dsm.toml at each corner, with mismatch samples where a row asks for them. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row with its best figure and every part not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file |
| bench/ | ngspice testbenches, one for each row and a few of our own |
| layout/ | the klayout.db script that draws the comparator, the ladder and the summer |
| scripts/ | post scripts (mean code and power, loop path gains) and the plot scripts |
| signoff/ | sign-off configurations (the modulator, and one for each drawn leaf), the locked limits, the open items, and record configurations under signoff/records |
| tests/ | pytest tests, cases written here (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, records, design review and design failures |
