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

The values below come from the clean-clone run of `bash .ci/run` (empty HOME, CI=true) on commit 8eb8cb5, the preamplified quantizer with its comparator drawn in fewer fingers, unless the row names another run. Every configuration of that run ended with SIGNOFF PASS, and the run exited with 0 after 91 minutes (5451 s), inside the 120 that CI allows: the modulator's configuration ended last (Records, section Clean-clone sign-off run of commit 8eb8cb5). Each value is the worst of the corners tt, ss_cold, ss_hot and ff_hot that the row names. "Extracted" means that the comparator, the ladder and the summer are simulated from their drawn and extracted layout (capacitance only) and every other block from its schematic with estimated wire loads; "schematic" means that the bench holds no drawn block. signoff's own table marks the extracted rows "met on the schematic" too, because their benches also hold blocks that are not drawn. "Model" rows come from the real-number model with its parameters from block runs on the extracted netlist at the corner, and "logic" rows from the DWA's RTL in Icarus and from the stock OpenROAD flow. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | Worst value | Corner | Netlist |
|---|---|---|---|---|
| comparator_resolve_time | <= 10 ns | 2.23 ns (2.2277 in the modulator's configuration, 2.2254 in the comparator's) | ss_cold | extracted |
| comparator_offset_sigma | <= 10 mV | 2.17 mV (sigma of 30 seeds; 1.85 to 1.90 at the other corners) | ff_hot at 1.08 V | extracted |
| ota1_dc_gain | >= 60 dB | 63.6 dB | ss_hot | schematic |
| ota1_phase_margin | >= 60 deg | 62.9 deg | ff_hot | schematic |
| ota1_hold_phase_margin | >= 45 deg | 51.6 deg | ff_hot | schematic |
| ota1_cm_phase_margin | >= 45 deg | 70.8 deg | ss_cold | schematic |
| ota2_dc_gain | >= 60 dB | 62.7 dB | ss_hot | schematic |
| ota2_phase_margin | >= 60 deg | 79.8 deg | ff_hot | schematic |
| ota2_hold_phase_margin | >= 45 deg | 56.5 deg | ff_hot | schematic |
| ota2_cm_phase_margin | >= 45 deg | 77.2 deg | ss_cold | schematic |
| ota1_noise | <= 30 uV | 24.0 uV rms (.noise estimate) | ss_hot | schematic |
| dc_error_typical | <= 0.5 %FS | 0.00 %FS | tt | extracted, DWA in the loop |
| dc_error | <= 0.5 %FS | 0.11 %FS at ss_cold, ss_hot and ff_hot (0.00 at tt), one step over the 256 counted clocks | ss_cold | extracted, DWA in the loop |
| power | <= 700 uW | 426.1 uW, without the DWA logic (24.8 uW more from the flow's netlist) | tt | extracted |
| model_sndr | >= 68 dB | 69.57 dB (70.56 at tt, 71.47 at ss_cold, 70.44 at ss_hot), worst of eight seeds that each draw the seven comparator offsets anew | ff_hot | model |
| model_sndr_stretch | >= 72 dB | 69.57 dB, printed as a stretch row | ff_hot | model |
| model_agreement | <= 0.3 %FS | 0.11 %FS at ss_cold, ss_hot and ff_hot (0.00 at tt) | ss_cold | model against extracted |
| dwa_self_check | 0 failures | 0 | tt | logic |
| dwa_reset | 0 unknown outputs | 0 | tt | logic |
| dwa_setup_slack | >= 0 ns | 17.03 ns | slow corner of the flow | logic, routed |
| dwa_hold_slack | >= 0 ns | 0.26 ns | fast corner of the flow | logic, routed |
| dwa_route_violations | 0 | 0 | | logic, routed |
| dwa_path | <= 20 ns | 2.97 ns from q to sel | slow corner of the flow | logic, routed |
| dwa_sel_late_moves (own) | 0 | 0 at every corner | all four | extracted, DWA in the loop |
| quantizer_threshold_error (own) | <= 0.25 LSB | 0.167 LSB at ss_hot and ss_cold (0.166 at tt, 0.103 at ff_hot) | ss_hot | extracted |
| quantizer_reset_margin (own) | >= 1 ns | 5.90 ns (7.83 at tt, 10.64 at ss_cold, 13.61 at ss_hot) | ff_hot | extracted |
| quantizer_input_offset (own) | <= 12 mV | 10.24 mV (sigma of 30 seeds; 9.36 to 9.78 at the other corners) | ff_hot | extracted |
| clock_nonoverlap (own) | >= 1 ns | 1.64 ns | ff_hot | schematic |
| ladder_tap_error (own, ladder configuration) | <= 1 % of a segment | 0.0005 % | | extracted ladder alone |
| summer_gain (own, summer configuration) | 0.2123 to 0.2345 | 0.2314 (0.2171 at ff_hot) | ss_hot | extracted summer, comparators and ladder |
| quantizer_threshold_error (own, crossings configuration) | <= 0.25 LSB | 0.166 LSB (0.104 at ff_low_cold, 0.056 at ss_low_cold_bcs) | ff_high_hot_wcs | extracted |

DRC and LVS of the three leaves passed in the same run, and all four planted faults were caught: the ladder's, and the modulator's Miller capacitor at the wrong node, DWA pointer wrapping at 8 and Cs2 four times too large. The figures of the overload and the loop fit are in the Records note too.

## Use

On a fresh machine with the kit in $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME, and ngspice (with its d_cosim plug-in for Icarus), Icarus Verilog, Yosys, OpenROAD and signoff on the PATH (`bash .ci/run` installs pytest first and then runs `make test`):

| Command | What it does |
|---|---|
| `make modulator` | the main job: the whole channel at the typical corner from a supply ramp, with the DWA logic in the loop through ngspice's d_cosim and the real-number model run beside it on the same DC input; it prints the mean code error, power, sel_late_moves and model_gap_pct, and took 61 to 66 CPU minutes a corner on one thread in the clean-clone run of commit 8eb8cb5, with the eight cores shared, and the block runs for the model about 10 CPU minutes on a second process beside it (CORNER=ss_cold for another corner) |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items of signoff/pending |

`make bench BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner (`BENCH=model` is the real-number model with its block runs, about 8 CPU minutes a corner in that run), and `make layout` draws the three quantizer leaves into build/gds with KLayout's Python module ($PYTHON_EXE). Every target that simulates draws the layouts and compiles the DWA for d_cosim first. `make dwa_sim` runs the DWA's self-checking bench and reset test in Icarus, and `make dwa_flow` takes it through the stock OpenROAD flow of the kit (about 2 minutes). The runs that are too long for CI are make targets whose figures the Records note in doc/ keeps:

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
| scripts/ | the channel and model command benches, the model's parameter extraction, SNDR, mean code and power, loop path gains, the DWA scripts and the plot scripts |
| signoff/ | sign-off configurations (the modulator, one for each drawn leaf, and the quantizer rows at three corner crossings), the locked limits, the open items, and record configurations under signoff/records |
| rtl/ | the data-weighted averaging logic and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the loop and its testbench |
| flow/ | the OpenROAD flow configuration and constraints of the DWA |
| tests/ | pytest tests, cases written here (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, records, design review and design failures |
