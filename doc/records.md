# Records

Runs that are too long for CI, or that settled a question once, with the make target or command that made each. Every figure here is from the schematic unless it says otherwise, and each names its run.

## Channel through every corner

The channel transient used to stop with "timestep too small; trouble with node vdd" at a rising edge of the bench's clock source (16.88 us into ss_cold, 15.32 us into ss_hot, 30.95 us into ff_hot). We ran the previous channel deck once more at ss_hot and wrote out every time point that ngspice accepted. It stopped at 15.3223 us, which is the first corner of the clock source's rising edge of clock 98. The two accepted steps before it were 18.15 ns and 7.27 ns (the second cut short to land on the edge), and in every quiet phase gear had stretched its step to the default maximum, the print step of 19.53 ns. The first step of the edge was then cut down to 2.4e-20 s without converging. Many earlier edges followed steps of the same length and passed, so the failure depends on the state as well as on the step ratio, but every stop followed such a long step.

The channel and overload decks now cap the step at 1 ns (the fourth argument of .tran). With the cap, the previous design ran through the whole 47.5 us at every corner (`signoff sim signoff/dsm.toml modulator --corner C -j 1`, one run a corner, schematic):

| Corner | dc_error | power | Wall time |
|---|---|---|---|
| tt | 0.0000 %FS | 323.1 uW | 29.2 min |
| ss_cold | 0.1116 %FS | 263.5 uW | 28.1 min |
| ss_hot | 0.0000 %FS | 283.9 uW | 27.3 min |
| ff_hot | 0.1116 %FS | 381.8 uW | 29.4 min |

The four runs shared the eight cores with up to five other simulations, so their wall times are upper bounds.

`make dc_inputs` ran the channel at tt for three more DC inputs, on the schematic with the split integrators and 13-unit ladder ends, before the quantizer leaves were drawn. Each ran through the whole transient with no bubble:

| DC input | Mean level | dc_error | Power |
|---|---|---|---|
| -0.3 V | -0.75112 | 0.1116 %FS | 322.8 uW |
| 0.05 V | 0.12277 | 0.2232 %FS | 323.4 uW |
| 0.3 V | 0.75112 | 0.1116 %FS | 322.8 uW |

The target exits non-zero because signoff also reports model_agreement, which has no model yet. A second run on the present netlist, with the extracted leaves and 11-unit ends, was stopped unfinished to free the cores for the sign-off run.

The cap is an accuracy setting, so we compared every decision of the whole tt run with and without it, on the previous design. Both runs gave 291 decisions after reset with no bubble and a mean level of exactly 0.5000 over the counted 256 clocks. The first 21 decisions agree, and after that the two sequences drift apart in phase (151 of 291 decisions differ), as two runs of a noise-shaping loop do after any small change of a held state. The mean, which the row judges, did not move. Without the cap the run took 26.5 min on the same loaded machine, so the cap costs about 10 %.

A trial quantizer that was later withdrawn (Records, section Quantizer offset) stopped the overload reference run at tt at 15.25 us even with the cap, 4 ns after a strobe, again at node vdd. The cap cures the stops of the landed design, but it is a bench setting and not a proof that every circuit will run through.

## Run time

Single-thread wall times on this machine, with other simulations sharing the cores, so they are upper bounds.

| Bench | Before | After | What changed |
|---|---|---|---|
| modulator, tt | 26.5 min | 29.2 min | 1 ns step cap (channel section above) |
| quantizer, one corner | about 25 min (earlier datasheet, not rerun) | 9.4 to 9.7 min | 50 clocks a ramp instead of 100, so the transitions are placed to 0.079 LSB |
| comparator_offset, one sample | about 7 s | 7 to 8 s | 10 bisection steps over +-40 mV (0.08 mV) instead of 13, and the real summer as the load |
| quantizer_offset, 30 samples at tt | new | 15 min | 13 bisection steps over +-256 mV (0.06 mV) |
| ota1_loop, ota2_loop, ota1_noise, one corner | not timed | 50 s, 17 to 20 s, 57 to 61 s | shared networks, operating points without the transient fallback |

The whole sign-off run was not timed before these changes. Its wall time after them is in the section Sign-off run below.

The table above is of the schematic quantizer. With the extracted comparator, ladder and summer, six channel-length runs (the channel at tt, ss_cold, ss_hot, ff_hot and two crossings, each `signoff sim ... modulator --corner C -j 1` in its own scratch copy of commit 88387e8) shared the eight cores with two overload runs and up to three quantizer runs. Two ended in 4604 s and 4638 s of wall time; the other four had used about 72 CPU minutes each when signoff's 80-minute time-out, set for the schematic channel, ended them. A channel run therefore takes about 70 CPU minutes with the extracted leaves (75 to 95 in the sign-off runs below), and the time-out of the channel and overload benches is now 120 minutes. Two quantizer crossings run at low priority beside them also hit their 60-minute time-out; run again at normal priority with five simulations on the cores, the quantizer bench and its offset sample took 2137 to 2333 s a crossing (section Corner crossings).

The cause was then measured. The channel deck cut to the release plus 24 clocks (36 clocks) ran at tt, single-threaded, once with the three leaves extracted and once with their schematics (two scratch copies of commit 68f3e4f with the tran stop lowered and `rusage all` added, run side by side with one other simulation on the cores):

| Netlist | Wall | Equations | Accepted time points | Newton iterations | Device evaluation (matrix load) |
|---|---|---|---|---|---|
| schematic leaves | 314 s | 2452 | 12182 | 58586 | 276 s |
| extracted leaves | 454 s | 3212 | 12361 | 58172 | 395 s |

The extraction costs 1.44 times, and all of it in device evaluation: the time points and iterations are the same within 1.5 %, so the small extracted capacitors do not shorten the steps. Each drawn comparator is 63 transistors against 31 on the schematic (the common-centroid input pairs and the latch are drawn as separate fingers, and four dummies), so the seven comparators add 224 of the channel's transistors. At that rate a whole channel run alone takes about 63 minutes; the 75 to 85 minutes of the sign-off runs come from eight simulations sharing the cores. The 29 minutes of the earlier table were the schematic before the larger comparator of the quantizer offset attempts, so the figure of more than twice mixed two changes.

The sign-off run of commit 2e97688 took 7210 s, and the same run after it was ended at 120 minutes in the landing check, so the long benches were shortened again by count and by a setting checked decision by decision:

| Bench | Before | After | What changed |
|---|---|---|---|
| quantizer, one corner | 40 to 43 min in the sign-off run of 2e97688 | 18 min at tt with four to seven other simulations on the cores | reltol 1e-3 in the deck, against the configuration's 1e-4 |
| quantizer_offset, one sample | 134 s at tt beside two other simulations (scratch copy of 68f3e4f, two samples), 2 to 3 min in the sign-off run | about 103 s, estimated from the same run's trial time (about 3 s of set-up and 10 s a trial); not timed | 10 bisection steps (0.5 mV) instead of 13 (0.06 mV) |

The quantizer at tt with reltol 1e-3 (scratch copy of 68f3e4f, `signoff sim signoff/dsm.toml quantizer --corner tt -j 1`) placed all fourteen transitions on the same clock and at the same y within 1 uV as the sign-off run of 2e97688 at 1e-4, so threshold_error_lsb is 0.111159 LSB in both; the p2r margins moved by 0.03 to 0.15 ns (7.63 ns least, against 7.45). At ss_hot, the corner of the largest threshold error, the same held (fourteen transitions on the same clocks, 0.151562 LSB in both, margins moved by up to 0.17 ns). The ten-step offset search runs the first ten trials of the thirteen-step one, so each result moves by at most 0.25 mV. The ten-step search was also run at reltol 1e-3 (two samples at tt, scratch copy): one sample moved from -49.47 to -52.75 mV, more than the resolution, so the offset bench keeps 1e-4.

The changes of this revision, each compared against the setting it replaced:

- comparator_offset caps its step at 50 ps because `.tran 0.05n 40n` has no fourth argument. A cap of 0.5 ns and then of 0.2 ns was tried on all 120 samples (`signoff sim signoff/dsm.toml comparator_offset --corner tt,ss_cold,ss_hot,ff_hot --samples 30 -j 2`, scratch copies of commit 80146c7 with the deck edited, beside the unchanged deck). Both failed the comparison and were not kept: with 0.5 ns sample 1 at ss_cold moved from -10.20 to -2.62 mV and two samples at tt by two search steps (0.16 mV), and the sigma at ss_cold moved from 5.358 to 5.061 mV; with 0.2 ns the same sample moved to -4.96 mV, two more samples moved by two steps and the sigma at ss_cold read 5.120 mV. The other three corners' sigmas stayed within 0.03 mV. The 120 samples took 35.4 CPU minutes at 50 ps, 14.9 at 0.5 ns and 17.7 at 0.2 ns. That one sample's trip point moves by several mV with the step is not understood (comparator_offset_step_cap in signoff/pending).
- quantizer_offset now stops each trial at 64 ns and reads q at 63.9 ns, 15.4 ns after the strobe, instead of 82 ns and 81.9 ns. The step cap is written out as 0.5 ns, which is what the former stop time gave, so the trial runs the same steps up to the new end, and a trial whose q has not reached 90 % of the supply at the read now ends the run with an error. Four samples at ss_cold and two at tt gave exactly the offsets of the former deck (-85.75 to -1.75 mV at ss_cold; scratch copies, `--samples 4 -j 2`), in 8 % less time (2.25 against 2.45 minutes for four samples on two cores). All 120 samples were then compared: the former deck in a scratch clone of 3bb1959 with bench/quantizer_offset.sp taken from commit 80146c7 and the present deck in this checkout (`signoff sim signoff/dsm.toml quantizer_offset --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/qoff_old` and `qoff_new`, run side by side, 27 and 26 minutes of wall time). Every one of the 120 offsets is the same in both, to the printed 0.01 mV, so each corner's sigma is too: 51.019 mV at tt, 45.243 at ss_cold, 63.878 at ss_hot and 54.935 at ff_hot, the figures of the sign-off run of 3bb1959.
- clock_gen, comparator_delay, comparator_offset, quantizer and summer_gain now write their step cap as the fourth argument of .tran, equal to the print step, which is the cap that ngspice took by default (the smaller of the print step and a fiftieth of the run). Each was run once with the cap written out, in this checkout, against the clean-clone run of commit 74115cf: clock_gen, quantizer and comparator_offset's 30 samples at tt (`signoff sim signoff/dsm.toml clock_gen comparator_delay comparator_offset quantizer --corner tt -j 6`), comparator_delay at ss_cold, where its row is set, and summer_gain at tt (`signoff sim signoff/summer.toml summer_gain --corner tt -j 1`). Every printed measure and every offset sample was the same to the printed digit, so the time points are the same.

The whole run, before and after this revision. Before is the clean-clone run of commit 80146c7 (`bash .ci/run`, empty HOME, CI=true, nothing else on the machine): 88 minutes of wall time and 658 CPU minutes, the shares read from signoff's logs. After is the clean-clone run of commit 3bb1959 under the same conditions, with the DWA in the channel, the model bench, the channel's block runs and model, the logic benches and two more planted faults added. Its CPU times were read from /proc every 5 s by a scratch sampler (not committed) that started 6.6 minutes in, so the processes that had ended by then (pytest, the layouts, the first comparator_offset samples and the dsm comparator_delay runs) are missing from it.

| Bench | Before, CPU minutes | After, CPU minutes | After, wall span in the run |
|---|---|---|---|
| modulator, four corners | about 290 (four channels of 69 to 75 minutes) | 242.2: channels 49.9 (tt), 69.1 (ss_cold), 45.5 (ss_hot) and 49.7 (ff_hot), block runs 7.0 to 7.1 a corner | minute 0.6 to 75.4 |
| model, four corners | new | 40.8 (about 10.2 a corner, 7.3 to 8.0 of it in the threshold bisection) | 18.1 to 29.0 |
| quantizer, four corners | about 79 (19 to 21 a corner) | 42.1 (10.2 to 10.7 a corner) | 28.9 to 40.6 |
| quantizer_offset, 120 samples | 208 | 110.3 | 40.6 to 63.8 |
| comparator_offset, 120 samples | 49 | 21.9 after minute 6.6 (35.4 for the whole 120 at tt in the scratch runs above) | 0.6 to 15.8 |
| ota1_loop, ota2_loop, ota1_noise, clock_gen, four corners each | not read | 3.4, 1.2, 4.1 and 2.9 | 15.6 to 41.2 |
| dwa_sim, dwa_flow | new | under 0.1, and the flow's 100 s on two cores (its OpenROAD processes run outside the sampled folders) | 28.7 to 30.2 |
| faults: integrator2_cs2_four_times, ota1_miller_wrong_node, dwa_wrap_at_8 | one fault, not read | 38.1, 3.5 and under 0.1 | 75.5 to 95.2 |
| whole run | 658 CPU minutes, 88 minutes of wall time | 513 CPU minutes sampled, 95.3 minutes of wall time (5716 s) with a record run beside it; 78.3 minutes (4699 s) in the quiet run of 74115cf, CPU time not sampled | |

signoff's own stage times in the run of 3bb1959 were 4494 s for the spec stage and 1188 s for the faults, and the three leaf configurations, run in parallel with dsm at low priority, took 925 s (comparator), 95 s (ladder) and 135 s (summer) of simulation plus 139 to 166 s of DRC each. The channel at ss_cold is the longest path, and the faults stage starts only after it. The Cs2 fault reruns the model bench at the four corners two at a time, which takes 20 minutes of the 95. CPU minutes depend on how many simulations share the cores, so the two columns are not from like conditions: quantizer_offset runs the same trials in both, less 8 % of the time points, and took half the CPU time with fewer simulations beside it.

The clean-clone run of commit 74115cf, whose design files, benches, logic and model are those of 3bb1959, ran with nothing else on the machine and took 4699 s (78.3 minutes) of wall time: 3776 s for the spec stage and 898 s for the faults, with the leaf configurations' simulations taking 716 s (comparator), 103 s (ladder) and 121 s (summer) and their DRC 168 to 180 s each. Every figure that its report prints is the one of the run of 3bb1959 to the printed digit, and so are the Cs2 fault's seven-seed figures that were read. The run of 3bb1959 shared its cores with a record run of our own and, in its last 10 minutes, with the offset comparison, the likely cause of its 17 minutes more; that was not measured further.

Against the run before, the channel's mean level moved by one step over the 256 counted clocks (0.1116 %FS) at tt and ff_hot (0.500000 to 0.501116) and stayed at ss_cold (0.501116) and ss_hot (0.500000). No accuracy setting of the channel changed (xtrtol = 7 keeps the trtol it was tuned with, section Channel with the DWA), so the step comes from the DWA choosing other units; the 36-clock comparison of the decisions is in that section.

## Quantizer offset

The quantizer's offset referred to the summer input, with the real summer and the middle comparator on (t4, t4), is 35.5 mV sigma at tt over 30 seeds (`signoff sim signoff/dsm.toml quantizer_offset --corner tt -j 1`, schematic), against the 12 mV of our own row, so the row stays open. A 5 mV step on one device of each class, at tt without mismatch, moved the offset at the summer input by these factors:

| Device | mV at the input per mV | Share of the variance with the kit's mismatch data |
|---|---|---|
| sp or sn input, 8u/0.5u | 7.06 | 851 mV^2 for both input pairs |
| tap input, 8u/0.5u | 7.89 | (in the line above) |
| latch NMOS, 2u/0.2u | 2.55 | 495 mV^2 |
| latch PMOS, 2u/0.2u | 0.31 | 2 mV^2 |

The sum predicts 36.7 mV, and 8 and 30 seeds measured 35.8 and 35.5 mV. The attempts so far, each on the schematic at tt:

1. Input devices of 8u/2u. The offset fell only to about 27 mV, because the larger gate capacitance steps up at the strobe and divides the held sum (the slopes rose to 11.1 and 13.1).
2. A tail that is never switched off, 12u/2u and 10u/2u inputs, an 8u/1u latch, summer units of 94 fF with no hold capacitors and 15-unit ladder ends. The offset reached 8.6 mV at tt, 8.8 mV at ss_cold, 8.2 mV at ss_hot and 9.7 mV at ff_hot (30, 30, 29 and 10 seeds, on an earlier version of the offset deck that started each trial in reset). The quantizer bench then failed at tt with every threshold at y = 0, because the reset kick reached the unheld summing node before p2r opened, and the change was withdrawn.

A simple model fitted to these runs puts the floor near 16 to 22 mV for any NMOS input sizing with Cu = 250 fF and a hold capacitor. Reaching 12 mV needs a structural change: a comparator reset that completes while p2r still holds the node, PMOS inputs, or a summer of twice the capacitance.

3. Less hold capacitance, for a higher summer gain, with the extracted comparator of the earlier drawing (its output risers beside its input risers) and the schematic summer, at tt (`signoff sim signoff/dsm.toml quantizer_offset --corner tt --samples 20`, in scratch copies):

| Hold units a side | Summer gain alone | Offset at the summer input, 20 samples |
|---|---|---|
| 0 | 0.277 (extracted summer alone, summer configuration) | 36.8 mV |
| 1 | 0.244 (extracted summer alone) | 39.1 mV |
| 2 | not run | 38.3 mV |
| 4, present, with the present comparator drawing | 0.180 on the schematic | 46.1 mV |

A first run of 10 samples with no hold unit had read 26.6 mV, which the 20-sample run did not confirm. With no hold unit, the slow ramp of the quantizer bench at tt placed the thresholds 1.58 times their ideal spacing (1.15 LSB of error with the 11-unit ladder ends): every comparator that has decided kicks the summing node against its decision, and with less capacitance on the node more of that kick stays there while the comparator at its threshold decides. A latch of 4u/0.5u (drawn and extracted) on the summer with no hold unit gave 28.4 mV against 26.6 mV on the same 10-sample run, so the latch is not where the offset lies. Without the extracted comparator wiring, the schematic comparator on a summer with no hold unit read 82.5 mV over 20 samples, and 64.5 mV with threshold-pair devices of 4u/0.5u, so the hold capacitance also guards the node against the kick of the comparators' own mismatch. None of these gains a factor of three, and the four hold units stay. After three attempts the row is printed as unmet with the figure of the sign-off run.

## Sign-off run

The clean-clone run of commit a363c3e (the five benches with their step cap written out; `bash .ci/run`, empty HOME, CI=true, nothing else on the machine) took 4846 s (80.8 minutes) of wall time and ended SIGNOFF OPEN on dsm, exit 0: pytest 93 passed and 1 expected failure, the spec stage (3940 s) open only on model_sndr and quantizer_input_offset, the faults stage (880 s) only on the Cs2 fault, and the comparator, ladder and summer configurations passed. Every figure of its report is that of the run of 74115cf to the printed digit.

The clean-clone run of commit 74115cf (`bash .ci/run`, empty HOME, CI=true, nothing else on the machine) took 4699 s of wall time and ended SIGNOFF OPEN on dsm, exit 0: pytest 93 passed and 1 expected failure, the lock passed, the spec stage was open only on model_sndr and quantizer_input_offset and the faults stage only on the Cs2 fault, all three listed in signoff/pending, and the amplifier and DWA faults were caught. The comparator, ladder and summer configurations passed. Its figures are those of the run of 3bb1959 below.

The clean-clone run of commit 3bb1959 (`bash .ci/run`, empty HOME, CI=true, with one record run of our own at the lowest priority (nice 19, the ss_cold loop reference of section Model) from minute 16 on, and the offset comparison of section Run time on the idle cores of its last 10 minutes) took 5716 s of wall time and ended SIGNOFF FAIL on dsm, exit 1: pytest 93 passed and 1 expected failure, the lock passed, the spec stage was open only on the pending rows model_sndr and quantizer_input_offset, and of the three faults the amplifier and DWA faults were caught, while the Cs2 fault failed because model_sndr fails without it too. That fault is now listed in signoff/pending, with nothing else changed. The comparator, ladder and summer configurations passed. The README and datasheet results come from this run.

The clean-clone run of commit 7a7674c (`bash .ci/run`, empty HOME, CI=true) took 60 minutes of wall time and about 460 CPU minutes on the 8 cores, with nothing else running.

The clean-clone run of commit 01a26fb (CMFB reference from the replica, quantizer bench at reltol 1e-3, ten-step offset search), with nothing else running, passed in 6718 s of wall time: the four channel runs started 14 minutes in and took 84 to 95 minutes each beside the quantizer bench (23 to 24 minutes a corner, against 40 to 43 before) and the 120 offset samples, which ran from minute 41 to minute 110. The channel is now the critical path and the margin to CI's 120 minutes is only about 8 minutes. The README and datasheet results come from this run.

The clean-clone run of commit 2e97688 (the present netlist, with the 120-minute channel time-out), with nothing else running, passed in 7210 s of wall time: the four channel runs took about 75 to 85 CPU minutes each beside the quantizer bench (42 to 43 minutes a corner) and the 120 quantizer offset samples (2 to 3 minutes each), and two of the channel runs went past the former 80-minute time-out. The spec stage alone took 6969 s, and the landing check of that stop ended it at 120 minutes.

The clean-clone run of commit 84d9869 (present comparator drawing, 15-unit ladder ends) started at 21:38 while three record simulations of our own (two channel crossings and the loop reference) shared the cores, and four quantizer crossings were added at 22:52 and stopped at 23:02. Its four channel runs (modulator) were ended by their 80-minute time-out at about 65 CPU minutes each, so dc_error, dc_error_typical and power have no figure from that run and it cannot pass; the cause is the load we added, not a stop of the simulator (their logs end in the operating point, with no error). From the same run, before it ended: pytest 36 passed; the comparator configuration passed (DRC, LVS, resolve time); the quantizer bench met quantizer_threshold_error at every corner (0.111 LSB at tt, 0.112 at ss_cold, 0.152 at ss_hot, 0.151 at ff_hot) and quantizer_reset_margin (7.45, 9.25, 12.89 and 6.03 ns); quantizer_input_offset read 51.0 mV at tt (mean -19.9 mV), 45.2 mV at ss_cold and 63.9 mV at ss_hot over 30 samples each, read from the sample logs before the run ended. The channel at tt and ss_cold was started again alone at 23:15 (scratch copy of that commit) and had not ended when this note was written.

## Amplifier cross pair under mismatch

`make ota_mismatch` runs ota1_loop and ota2_loop with 30 fixed-seed samples at ss_cold and ff_hot on the schematic. The amplifier rows carry no samples, so signoff judges the nominal run and prints the range of the samples, and the per-sample figures below were read from the runs' logs. These runs used the summer and comparator schematics with their estimated wire loads, before the leaves were drawn.

| Bench, corner | DC gain | Phase margin | Hold phase margin | CM phase margin |
|---|---|---|---|---|
| ota1_loop, ss_cold | 65.15 to 65.83 dB | 76.65 to 77.44 deg | 66.54 to 70.32 deg | 72.22 to 75.18 deg |
| ota1_loop, ff_hot | 65.19 to 65.70 dB | 62.78 to 63.46 deg | 53.56 to 54.21 deg | 100.8 to 101.3 deg |
| ota2_loop, ss_cold | 64.37 to 65.41 dB | 98.25 to 99.98 deg | 79.06 to 80.70 deg | 80.47 to 83.02 deg |
| ota2_loop, ff_hot | 65.25 to 66.09 dB | 79.66 to 80.21 deg | 62.59 to 63.55 deg | 105.2 to 105.7 deg |

No sample latched (the sign of the DC gain stayed positive in each), none fell back to a transient operating point, and every sample met every row. The closest is ota1's phase margin at ff_hot, 62.78 deg against 60, so the amplifiers were not changed.

## Loop coefficients and overload

The ideal loop keeps |x1| and |x2| within 114 mV for a -6 dBFS tone. `make overload_reference CORNER=tt` runs the overload bench's tone after 64 clocks of zero input instead of the overload, and fits the path gains clock by clock from its record (scripts/path_gains.py): the change of x1 against u and against the fed-back level, the change of x2 against x1, the held sum against u, x1 and x2, and the comparator thresholds against the held sum. Both runs below were on the schematic, before the quantizer leaves were drawn, with the previous and the present ladder ends:

| Figure | Plan | 13-unit ends | 11-unit ends |
|---|---|---|---|
| a1 from u, a1 from the DAC | 1, 1 | 0.9989, 0.9983 | 0.9989, 0.9983 |
| a2 | 2 | 1.9939 | 1.9939 |
| summer gain alpha | 0.26 planned, 0.168 designed | 0.1680 | 0.1681 |
| k1, k2 | 2, 0.5 | 2.0080, 0.4994 | 2.0065, 0.4996 |
| quantizer gain | 1 | 1.107 | 0.986 |
| peak x1, x2 after clock 16 | 114 mV | 118.6, 152.8 mV | 100.6, 118.9 mV |

Every fit left a residual below 0.05 mV rms. Only the quantizer gain was off, so the thresholds were 0.90 LSB apart in the loop although the slow ramp of the quantizer bench had placed them within 0.06 LSB of their ideal places. With 11-unit ends both states stay within 20 % of 114 mV.

Once the three quantizer leaves were drawn and simulated extracted, the same reference run at tt (`make overload_reference CORNER=tt`, 11-unit ends, the first comparator drawing) gave a summer gain of 0.1444 in the loop, k1 = 2.045, k2 = 0.508, a2 = 1.994 and a quantizer gain of 0.773 from the three comparators that changed their decision, with x1 and x2 peaking at 70.7 and 177.0 mV. That was first put down to about 240 fF of extra load a side on the summing node. The extracted comparator shows about 21 fF on each input, so the load is less than that; the larger cause was a coupling of 1.29 fF from qb to sp (and q to sn) between neighbouring risers, through which each comparator that has decided kicks the summing node against its decision while the comparator at its threshold still decides (Design failures, section Layout). The risers were reordered, and the slow ramp of the quantizer bench with the extracted leaves then read, in scratch copies of the tree:

| Ladder ends | Corner | Thresholds against their ideal spacing (outer pair) | threshold_error_lsb | p2r_margin_ns |
|---|---|---|---|---|
| 11 units | tt | 1.26 below, 1.21 above | 0.781 | 7.25 |
| 14 units | tt | 1.05, 1.05 | 0.204 | 7.36 |
| 14 units | ff_hot | 1.10, 1.05 | 0.308 | 6.03 |

The ramp steps 18 mV a clock, so each transition is placed within +-9 mV (0.079 LSB). The ends are now 15 units, which scales every threshold by 36/38 from the 14-unit runs; the sign-off run measures them at the four corners. The loop fit with 14-unit ends at tt (`make overload_reference CORNER=tt`, extracted leaves) gave a1 = 0.9988 from u and 0.9983 from the DAC, a2 = 1.9939, alpha = 0.1492, k1 = 2.0076, k2 = 0.5065 and a quantizer gain of 1.0745 from the three middle comparators, with x1 and x2 peaking at 104.0 and 139.2 mV. So the ramp and the loop still disagree by about 10 %, as on the schematic. With the present 15-unit ends, fitted to the ramp, which the quantizer_threshold_error row judges, the same run (scratch copy of the commit that set them) gave a1 = 0.9989 and 0.9982, a2 = 1.9939, alpha = 0.1492, k1 = 2.0086, k2 = 0.5065 and a quantizer gain of 1.112 from five comparators, with x1 and x2 peaking at 124.1 and 176.2 mV, beyond 137 mV (114 mV plus 20 %). The cause of the difference between ramp and loop is not found (loop_quantizer_gain in signoff/pending).

The cause was then found in the common mode. In the overload run at tt with 15-unit ends (below), after the overload and 16 more clocks, the common mode at the end of phase 1 was 0.653 V at x1, 0.669 V at x2 and 0.678 V at the summing node, against the 0.6 V of vcm, while the slow ramp holds x1 and x2 at 0.6 V. Read from the same record at four instants from 9.8 ns before the end of phase 1 to 4.9 ns after it, the loop's quantizer gain stayed between 1.088 and 1.095, so the gain is not an artefact of when the loop fit reads the held sum. Two runs of the quantizer bench at tt with the extracted leaves, in scratch copies of the tree with lines added to print the common mode of the summing node, settled it:

| x1, x2 common mode | Summing node common mode, tracking | threshold_gain_error_pct | Thresholds 2, 4, 5 |
|---|---|---|---|
| 0.6 V, 0.6 V (the bench as committed, a short ramp of 6 clocks) | 0.656 V | (short ramp, not read) | (not read) |
| 0.653 V, 0.669 V (the loop's) | 0.678 V | -10.3 % | -108, 90, 198 mV |

With the loop's common modes the ramp compresses the thresholds by 10.3 %, a quantizer gain of 1.115 against the loop's 1.112, and places thresholds 2, 4 and 5 at -108, 90 and 198 mV (the loop fit: -115, 99 and 199 mV). The comparator weighs the summing node against ladder taps that sit at 0.6 V, so its thresholds move with the summing node's common mode, by about 10 % for 22 mV, and the amplifiers' outputs sit 53 and 69 mV above vcm in the loop. The overload run at ss_cold read 0.666, 0.680 and 0.670 V and a quantizer gain of 1.161 in the same way, so the shift grows at the slow cold corner. The ladder ends were fitted to a ramp that the loop does not see. That is not mended yet (Design failures, section Loop).

Recovery from the overload, on the channel with the extracted leaves (`make overload CORNER=tt` and `CORNER=ss_cold`):

| Netlist | Corner | Last clock outside +-150 mV | Peak x1, x2 after clock 16 | Recovery within 16 clocks |
|---|---|---|---|---|
| first comparator drawing, 11-unit ends | tt | 52 | 112.7, 179.7 mV | not met |
| first comparator drawing, 11-unit ends | ss_cold | 8 | 93.0, 126.8 mV | met |
| present drawing, 14-unit ends | tt | 14 | 117.6, 142.2 mV | met |
| present drawing, 14-unit ends | ss_cold | 63 | 144.2, 214.3 mV | not met |
| present drawing, 15-unit ends | tt | 57 | 140.8, 203.4 mV | not met |
| present drawing, 15-unit ends | ss_cold | 63 | 144.2, 213.3 mV | not met |
| present drawing, 15-unit ends, CMFB reference from the output-stage replica | tt | 10 | 103.6, 129.4 mV | met |
| present drawing, 15-unit ends, CMFB reference from the output-stage replica | ss_cold | 20 | 142.8, 169.6 mV | not met |

The last two rows are of the present netlist (scratch copies of commit 88387e8, `signoff sim signoff/dsm.toml overload --corner C -j 1`, the same run as the make target). With them neither corner recovers within the 64 clocks of the tone, because the tone alone already takes x2 beyond 150 mV (reference run above). With the first drawing and 11-unit ends the miss at tt followed from the low quantizer gain; with 14-unit ends tt recovered and ss_cold did not, and why ss_cold settled into a larger swing after the overload was not found.

The amplifiers' common mode was then mended. Each amplifier's switched-capacitor CMFB used to charge its capacitors to vcm - vbp, which brings the outputs to vcm only if the CMFB half of the load needs exactly vbp to balance the output driver against the fixed half, and it did not (the outputs sat 25 to 79 mV above vcm in ota1_loop and ota2_loop over the four corners). A replica of one finger of each output-stage device (two driver fingers in ota2), with the driver's gate on g1 and the CMFB device diode-connected, now gives the reference cref in its place. ota1_loop and ota2_loop at the four corners (scratch copy of 68f3e4f with the change, `signoff sim signoff/dsm.toml ota1_loop --corner C -j 1`, schematic) put the outputs' common mode at:

| Corner | ota1 before | ota1 with cref | ota2 before | ota2 with cref |
|---|---|---|---|---|
| tt | 0.642 V | 0.606 V | 0.648 V | 0.609 V |
| ss_cold | 0.666 V | 0.591 V | 0.679 V | 0.590 V |
| ss_hot | 0.652 V | 0.592 V | 0.659 V | 0.591 V |
| ff_hot | 0.625 V | 0.622 V | 0.627 V | 0.633 V |

What is left comes from the replica's drains, which stand at the diode voltage and not at vcm, most at ff_hot with 1.32 V. Every amplifier row stayed met at those four runs (least margins: ota1 phase margin 63.05 deg at ff_hot, ota2 gain 62.67 dB at ss_hot), and ota1_noise at ss_hot read 23.99 uV as before. With it the reference run at tt (`make overload_reference CORNER=tt`, extracted leaves, 15-unit ends) fitted a1 = 0.9988 from u and 0.9982 from the DAC, a2 = 1.9936, alpha = 0.1492, k1 = 2.0076, k2 = 0.5065 and a quantizer gain of 1.0445 from five comparators (1.112 before), with x1 and x2 peaking at 114.2 and 138.8 mV (124 and 176 before). x2 is still 21.8 % above 114 mV, just past the 20 % of the review, and the rest of the quantizer gain is the summing node's own common mode, which sits above the ladder taps even in the ramp. The overload then recovered at tt in 10 clocks, and at ss_cold not within 16 (the last two rows above; scratch copies, the runs of `make overload`).

## Corner crossings

`make crossings` runs the quantizer bench and one nominal comparator_offset sample at five crossings that the sign-off corners leave out (signoff/records, configuration crossings), and the channel at two of them. The runs of the present netlist (15-unit ladder ends, extracted leaves) are each `signoff sim signoff/records/crossings.toml BENCH --corner C -j 1`, one crossing a run in its own scratch copy of commit 88387e8, the runs that the target makes. The quantizer and offset runs shared the cores with five simulations in all and took 2137 to 2333 s each:

| Crossing | threshold_error_lsb | threshold_gain_error_pct | p2r_margin_ns | alpha_track | Nominal comparator offset |
|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs passives | 0.166 (met) | -3.3 | 7.55 | 0.1461 | -0.74 mV |
| ss, 1.32 V, -40 C, wcs passives | 0.151 (met) | +3.2 | 6.80 | 0.1516 | -0.43 mV |
| ff, 1.08 V, -40 C, bcs passives | 0.324 (missed) | -7.7 | 5.41 | 0.1462 | -0.51 mV |
| ss, 1.08 V, -40 C, bcs passives | 0.321 (missed) | -7.3 | 6.07 | 0.1463 | -0.43 mV |
| ff, 1.32 V, 85 C, wcs passives | 0.309 (missed) | +5.4 | 7.41 | 0.1513 | -0.59 mV |

quantizer_threshold_error (our own row, at most 0.25 LSB) is missed at three of the five crossings, although it is met at the four sign-off corners (0.152 LSB worst). The spread of the thresholds follows the supply: at 1.08 V they close up by 3 to 8 %, at 1.32 V they open by 3 to 5 %, and most at -40 C. That fits the common-mode dependence found in the loop (section Loop coefficients and overload): the comparator's two input pairs see the summing node and the ladder taps at different common modes, and how much that moves a threshold depends on the headroom that the supply leaves. The reset margin and the nominal offset are met everywhere.

The channel runs:

| Netlist | Crossing | Result |
|---|---|---|
| first comparator drawing, 11-unit ends | ss, 1.32 V, -40 C, wcs passives | stopped with a time step too small at node vdd at 3.996 us, 1.8 ns after a falling clock edge |
| present drawing, 14-unit ends | ff, 1.08 V, 85 C, bcs passives | mean level 0.5000, dc_error 0.00 %FS, no bubbles, 311.3 uW |
| present drawing, 14-unit ends | ss, 1.32 V, -40 C, wcs passives | no figure: ended by the 80-minute time-out while 11 simulations shared the 8 cores |
| present netlist | ff, 1.08 V, 85 C, bcs passives | mean level 0.5000, dc_error 0.00 %FS, no bubbles, 311.3 uW, 4604 s |
| present netlist | ss, 1.32 V, -40 C, wcs passives | no figure: ended by the 80-minute time-out at about 72 CPU minutes while six to ten simulations shared the cores (section Run time) |
| present netlist with the CMFB reference from the replica | ff, 1.08 V, 85 C, bcs passives | dc_error 0.00 %FS, 329.5 uW, 4351 s |
| present netlist with the CMFB reference from the replica | ss, 1.32 V, -40 C, wcs passives | dc_error 0.00 %FS, 359.0 uW, 4994 s |

The last two rows are scratch copies of the present design files (`signoff sim signoff/records/crossings.toml modulator --corner C -j 1`, the second line of make crossings, one corner a copy, 120-minute time-out, six to seven simulations on the cores). In the same way the channel at ss_cold met dc_error with 0.1116 %FS and 278.8 uW in 4748 s.

The earlier stop at ss, 1.32 V, -40 C came back at the same time point with itl4 = 100, passed 5 us with the step capped at 0.25 ns instead of 1 ns (at about twice the run time), and did not occur when the run was ended at 3.9961 us instead of 5 us, which changes the step sequence. The stop therefore depends on the exact step sequence, and the 1 ns cap does not rule it out. The channel deck takes the cap as a parameter (tmax), so a record run can lower it without touching the sign-off corners; that was not run. Whether the present netlist runs through at ss, 1.32 V, -40 C is still not known.

## Channel with the DWA

The channel deck runs rtl/dwa.sv between q and sel through ngspice's d_cosim (Icarus): an adc_bridge reads rst, clk and q, the wrapper rtl/dwa_cosim.sv takes them as one vector and gives sel as another, and a dac_bridge drives each select through a buffer of kit transistors with the devices of sg13g2_buf_1, from a supply of its own so that the logic's current stays out of the power row. The bridges and the wrapper are given 50 ps, 0.5 ns and 100 ps, near the kit's typical cells, because with XSPICE's 1 ns defaults sel moved 2.7 ns after the clock edge, after p2d had fallen, which would hide a pointer on the wrong edge. XSPICE also lowers trtol from 7 to 1 when a deck holds any XSPICE device, which took 84 % more time points and 1.9 times the CPU time on the cut run below; the deck sets xtrtol = 7, the default that the channel was tuned with.

The channel cut to 36 clocks at tt (the release plus 24 clocks, `signoff sim signoff/dsm.toml modulator --corner tt -j 1` in scratch copies with the .tran stop lowered, on a shared machine):

| Run | CPU | Time points |
|---|---|---|
| sel tied to q, two runs | 354 and 376 s | 12330 |
| DWA through d_cosim, XSPICE defaults (trtol 1, 1 ns delays) | 703 s | 22690 |
| DWA through d_cosim, the present deck, two runs | 319 and 370 s | 12681 |

The co-simulation costs 2.8 % more time points. Of the 23 decisions after reset, clocks 0 and 3 agree, clocks 1, 2, 4 and 5 differ (5 5 6 5 with sel tied to q, 6 4 5 6 with the DWA, as the units in use differ) and clocks 6 to 22 agree again, with the same mean level of 0.4907 over the cut and no bubbles. Two runs of each deck gave identical codes. The same cut with the pointer moved to the rising edge (a scratch copy of rtl/dwa.sv) counted 82 late select moves, 0.48 to 0.52 ns before p2d fell; with the falling-edge pointer sel moves 0.68 ns after the clock falls and 2.0 to 2.6 ns after ckq, and the count is 0.

The whole channel at tt with the DWA (the deck of this revision before its d_cosim model line moved from the include into the deck, which changes nothing that runs; `signoff sim signoff/dsm.toml modulator --corner tt -j 1`, scratch copy, extracted leaves) took 3032 CPU seconds on a shared machine and read dc_error 0.1116 %FS (mean level 0.50112, no bubbles), 349.47 uW and sel_late_moves 0. With sel tied to q the same corner had read 0.00 %FS; one step of the mean over 256 clocks is 0.1116 %FS.

The q nodes now drive only the adc_bridge, which draws no current, where they used to drive the 14 select gates of the DAC; the input load of the DWA's cells is not yet modelled (q_load in signoff/pending).

## Model

The real-number model (model/dsm_model.sv, run in Icarus by scripts/run_model.py) takes its parameters from block runs at the corner, made by scripts/model_params.py inside the model bench on the sign-off netlist: ota1_loop and ota2_loop give each amplifier's DC gain, loop crossover in the integration phase and output common mode, ota1_noise its input noise, and bench/quantizer_thresholds.sp the summer's three gains and the seven thresholds, bisected through the summer loaded by all seven comparators with x1 and x2 at the amplifiers' output common mode. The capacitor values are read from the netlist. Until commit ad63d14 the comparator offsets came from one fixed draw of the kit's mismatch sections (seed 11) in that threshold run, so each threshold carried its own offset; the bench now draws them anew for every seed (section Model over comparator draws). The slew rates are estimated from each amplifier's measured current and the plan's loads, not from a step (model_slew in signoff/pending). The model then runs eight seeds of kT/C noise, ota1 noise and unit-capacitor mismatch with the DWA in the loop and prints the worst SNDR.

The model bench at tt (`signoff sim signoff/dsm.toml model --corner tt -j 1`, scratch copy of this revision, extracted leaves) took 9.9 minutes on one thread, 8 of them in the threshold bisection. It read DC gains of 66.0 and 65.8 dB, loop crossovers of 37.9 and 19.1 MHz, output common modes of 0.607 and 0.610 V, 21.1 uV of ota1 noise, alpha_u = 0.1494, k1 = 1.991, k2 = 0.504, and thresholds of -0.366, -0.227, -0.128, 0.073, 0.169, 0.252 and 0.354 V against -0.343 to 0.343 V. The same run without mismatch (6 bisection runs over +-40 mV) placed them at -0.347, -0.232, -0.119, -0.006, 0.107, 0.222 and 0.338 V, so the drawn offsets of the seven comparators were -19.1, 4.7, -9.7, 79.0, 61.6, 30.3 and 15.3 mV, 40.8 mV rms against the 51.0 mV sigma of the 30-seed quantizer_offset run at tt. Seven draws place a sigma only within about 27 %, so the two agree; the other corners' comparison follows from the sign-off run.

SNDR of the model with the parameters of that run, each impairment on alone and then all together, over seeds 1 to 8 (scratch runs of scripts/run_model.py on the bench's parameter file):

| Impairments | Mean | Worst |
|---|---|---|
| none (ideal) | 75.54 dB | 75.54 dB |
| capacitor ratios | 75.54 dB | 75.54 dB |
| finite gain | 76.22 dB | 76.22 dB |
| settling | 75.52 dB | 75.52 dB |
| summer gains and the drawn thresholds | 68.89 dB | 68.89 dB |
| unit mismatch with the DWA | 75.29 dB | 74.31 dB |
| unit mismatch with sel tied to q | 74.18 dB | 73.22 dB |
| kT/C noise | 73.50 dB | 72.54 dB |
| ota1 noise | 72.86 dB | 72.12 dB |
| all except the summer and thresholds | | 71.36 dB |
| all, with the DWA | 67.59 dB | 66.84 dB |
| all, with sel tied to q | 67.29 dB | 66.26 dB |

The thresholds are where the row is lost: with ideal thresholds every other impairment leaves 71.4 dB at worst, and the drawn offsets alone take the ideal loop to 68.9 dB. model_sndr is therefore missed at tt (pending), and the quantizer redesign that follows attacks it.

The planted fault (tests/faults/integrator2_cs2_four_times.patch, Cs2 drawn four times too large) made the same bench read cs2_f = 1.99 pF, ota2's loop crossover 7.5 MHz and a worst SNDR of 29.5 dB at tt, so model_sndr catches it.

With every impairment off, the model gives 75.54 dB for a half-scale tone in bin 53 of 16384 samples (Hann window, signal bins 51 to 55, noise bins 2 to 256), against the 75.5 dB of pydsm's simulateDSM for the same NTF, levels and record, and a DC input of 0.2 V gives a mean level of exactly 0.5. A tone of -6.00 dBFS, 0.2 % above half scale, reads 74.39 dB, so the bench and the tests use half scale (-6.02 dBFS). With 0.1 % unit mismatch and no other impairment, over seeds 1 to 4, the worst SNDR was 72.85 dB with sel tied to q (2.68 dB below ideal, as the check asks) and 73.84 dB with the DWA, 1.70 dB below ideal against the 1 dB asked. One record's SNDR moves by about 0.6 dB rms from seed to seed with any small change of the trajectory (74.9 dB mean over 20 seeds with the DWA, 73.8 to 76.0), so that check stays in tests/test_model.py as an expected failure (model_dwa_within_1db in signoff/pending), and a second test judges the DWA on its own record, the delivered feedback against the codes: 0.006 dB at worst with the DWA, 1.92 dB with sel tied to q. One 16384-sample run takes 2.6 CPU seconds.

The clean-clone sign-off run of commit 3bb1959 ran the model bench at the four corners on the extracted leaves:

| Corner | Worst SNDR of eight seeds | Drawn offsets of the seven comparators, rms | quantizer_input_offset, sigma of 30 seeds, same run | Quantizer gain from the nominal thresholds |
|---|---|---|---|---|
| tt | 66.84 dB | 42.2 mV | 51.0 mV | 1.018 |
| ss_cold | 66.53 dB | 42.1 mV | 45.2 mV | 0.992 |
| ss_hot | 64.40 dB | 53.5 mV | 63.9 mV | 0.969 |
| ff_hot | 66.76 dB | 42.6 mV | 54.9 mV | 1.033 |

The drawn offsets are the model bench's thresholds (one mismatch draw, seed 11) less the nominal thresholds that the channel bench's block runs bisected at the same corner in the same run. Their rms is 0.78 to 0.93 of the 30-seed sigma of quantizer_offset. Seven draws place a sigma only within about 27 %, and the seed is the same at every corner, so the four rows are one draw seen four times and not four checks. The model's offsets are therefore about 15 % milder than the 30-seed figure on average, and model_sndr, already missed, would read lower with the full sigma. The quantizer gain is the ideal threshold spacing over the least-squares spacing of the seven nominal thresholds. The loop fit of `make overload_reference` gave 1.0445 at tt (five comparators, run of the netlist with the replica CMFB reference, section Loop coefficients and overload) and 1.0103 at ss_cold (four comparators, scratch clone of 3bb1959, `make overload_reference CORNER=ss_cold`), so the model's quantizer is 2.6 % and 1.8 % less compressed than the loop's. That run also fitted a1 = 0.9988, a2 = 1.9939, alpha = 0.1510, k1 = 2.0133 and k2 = 0.5060, with x1 and x2 peaking at 115.3 and 121.4 mV. Its a2 fit with the default 16 clocks left out read 1.9827 with an 11.6 mV residual, because at ss_cold x2 still steps by up to 185 mV in the first eight fitted clocks after reset; with 24 or 32 clocks left out a2 is 1.9939 and the quantizer gain 1.0104 and 1.0105. The overload bench ties sel to q, which does not move the quantizer gain.

With Cs2 four times too large (the planted fault, same run) the model read 29.46, 31.36, 30.24 and 28.27 dB at tt, ss_cold, ss_hot and ff_hot. signoff counts a fault as caught only where its row passes without it, so the fault stays open in signoff/pending until model_sndr is met.

## Logic

rtl/dwa.sv passes its self-checking bench (bench/dwa_check.sv: 24,516 checks over every code, all 64 code pairs, 20,000 random codes, runs of one code and four resets, 12,176 wraps; `failures = 0`) and the reset test (`unknown_outputs = 0`) in Icarus, 2.5 s for both (`make dwa_sim`). With the planted pointer that wraps at 8 the bench counts 40,181 failures. Pointers moving on the rising edge (42,766 failures), no rotation (40,243) and no reset (7 unknown outputs) were also caught in scratch copies and not kept.

The stock OpenROAD flow of the kit (`make dwa_flow`, scripts/dwa_flow.sh, slow and fast corners with a 5 % derate, 156.25 ns clock, q arriving 1 to 11 ns after the falling edge and 20 ns allowed from q to sel) routed 184 cells on a 112.6 um square with 0 route and antenna violations, a setup slack of 17.03 ns (the q to sel path at the slow corner), a hold slack of 0.26 ns (pointer to pointer at the fast corner) and a q-to-sel delay of 2.97 ns at the slow corner, in 100 s on two cores. At the typical corner the flow's netlist draws 24.8 uW with every q bit toggling in half the clocks, against the 30 uW of the power budget.

## Quantizer redesign

The review of the drawn flash (Design review, section Review of the drawn flash, cases F1 to F4) traced the common-mode dependence of the thresholds to timing and to benches that judged the quantizer away from the loop. The causes were mended first, each measured with the present comparator before anything else changed.

### Strobe inside the summer reset (F1)

The strobe ckq used to fall with p2, about 1 ns before p2r opened, so most of the comparators' reset charge stayed on the floating summing node. ckq now falls two delay-chain stages after p2r rises, and the chain that makes p2r starts from p2_go instead of ckq, so p2r still ends with p2d. The clock_gen bench on the schematic of commit 2661ae7 (`signoff sim signoff/dsm.toml clock_gen --corner tt,ss_cold,ss_hot,ff_hot`):

| Corner | ckq high | ckq falls after p2r rises | p2r falls after ckq falls | p2r after ckq rises | non-overlap |
|---|---|---|---|---|---|
| tt | 12.07 ns | 2.79 ns | 66.01 ns | 9.28 ns | 2.05 ns |
| ss_cold | 16.83 ns | 3.93 ns | 61.19 ns | 12.90 ns | 2.77 ns |
| ss_hot | 20.89 ns | 4.80 ns | 57.14 ns | 16.09 ns | 2.77 ns |
| ff_hot | 9.42 ns | 2.20 ns | 68.69 ns | 7.22 ns | 1.64 ns |

The top-plate reset settles in about 12 ns at ss_cold, so at least 57 ns is left after the strobe ends. Two stops of the simulator at the new edge were mended on the way (Design failures, section Clock generator).

The quantizer bench now prints the common modes of the summing node and of the outer tap pair 50 ps before the strobe on the last sample of the up ramp. With the extracted leaves and 15-unit ladder ends, before (scratch clone of f4b0f24 with only the new lines of the bench) and after (commit 2661ae7), `signoff sim signoff/dsm.toml quantizer --corner tt,ss_cold -j 2`:

| Corner | Clock | Summing node | Taps t1, t7 | Difference | threshold_gain_error_pct | threshold_error_lsb | alpha_track | p2r_margin_ns |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.6625 V | 0.6183 V | 44.2 mV | +0.19 | 0.111 | 0.1490 | 7.63 |
| tt | after | 0.6074 V | 0.6031 V | 4.3 mV | +19.0 | 0.624 | 0.1495 | 7.34 |
| ss_cold | before | 0.6504 V | 0.6171 V | 33.4 mV | -2.44 | 0.112 | 0.1511 | 9.15 |
| ss_cold | after | 0.6077 V | 0.6036 V | 4.1 mV | +18.6 | 0.624 | 0.1515 | 8.08 |

Both nodes now sit within 8 mV of vcm and within 4.3 mV of each other, and the taps no longer carry most of their strobe kick. The thresholds open up by 19 % at both corners, the spread that the summer's loaded gain predicts against 15-unit ends (7/38 needed, 0.1495 measured). Before, the 44 mV by which the summing node sat above the taps had closed them up by about the same amount, which is why the ramp placed them within 0.11 LSB. The threshold spread now differs by 0.4 % between tt and ss_cold, against 2.6 % before.

In the loop, `signoff sim signoff/dsm.toml overload --corner C --at overload_v=0 -j 1` and `... overload --corner C -j 1` (the runs of make overload_reference and make overload) in a clone of commit 2661ae7, extracted leaves:

| Corner | Clock | Quantizer gain (path fit) | alpha | Peak x1, x2 of the tone after clock 16 | Overload: last clock outside +-150 mV | Overload: peak x1, x2 after clock 16 |
|---|---|---|---|---|---|---|
| tt | before | 1.0445 | 0.1492 | 114.2, 138.8 mV | 10 | 103.6, 129.4 mV |
| tt | after | 0.8560 | 0.1497 | 90.2, 139.2 mV | 10 | 88.1, 135.5 mV |
| ss_cold | before | 1.161 | (not fitted) | (not run) | 20 | 142.8, 169.6 mV |
| ss_cold | after | 0.8645 | 0.1514 | 89.2, 150.1 mV | 58 | 108.2, 190.6 mV |

The before rows are those of section Loop coefficients and overload. The loop's quantizer gain now follows the ramp (1/1.19 = 0.84) and differs by 1 % between the corners, against 11 % before, so the loop and the ramp agree once the common modes do. The gain itself is 14 % low, and x2 runs to 150 mV at ss_cold with the tone alone, so recovery at ss_cold is missed until the ladder ends are refitted to the loaded summer. At ss_cold the fit of a2 left 11.4 mV rms against 0.46 mV at tt, which was not traced.

quantizer_input_offset with the F1 timing in its deck (first strobe ending 12 ns into a 40 ns reset, 35 ns of tracking, commit 4c26055), 30 samples, extracted leaves: 50.2 mV at tt (mean -19.2 mV) and 45.8 mV at ss_cold, against 51.0 and 45.2 mV before (`signoff sim signoff/dsm.toml quantizer_offset --corner C -j 1`). The offset is set by mismatch and by the summing node's capacitance, and the reset kick was not its cause.

### Taps and summing node at one common mode (F2)

With the strobe ending inside the reset, the strobe's kick has drained from the taps before the next sample, and the summing node starts each sample at vcm. The same quantizer bench at the five crossings of make crossings (`signoff sim signoff/records/crossings.toml quantizer --corner ff_low_hot,ss_high_cold,ff_low_cold,ss_low_cold_bcs,ff_high_hot_wcs -j 5`, clone of commit 2661ae7, 15-unit ends):

| Crossing | Summing node | Taps t1, t7 | Difference | threshold_gain_error_pct | alpha_track | p2r_margin_ns |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 0.6085 V | 0.6025 V | 6.0 mV | +21.2 | 0.1467 | 7.54 |
| ss, 1.32 V, -40 C, wcs | 0.6061 V | 0.6033 V | 2.9 mV | +16.8 | 0.1520 | 6.30 |
| ff, 1.08 V, -40 C, bcs | 0.6087 V | 0.6027 V | 6.0 mV | +19.0 | 0.1466 | 5.21 |
| ss, 1.08 V, -40 C, bcs | 0.6089 V | 0.6031 V | 5.8 mV | +19.0 | 0.1467 | 6.82 |
| ff, 1.32 V, 85 C, wcs | 0.6057 V | 0.6033 V | 2.4 mV | +19.0 | 0.1518 | 7.15 |

The two common modes agree within 6 mV everywhere, against 22 to 44 mV before, and the threshold spread varies by 4.4 % over the crossings, against 11 % before (0.309 to 0.324 LSB at the three that missed). No stiffer ladder or larger tap capacitor was needed. The crossing rows that follow are in section Ladder refit.

### The summer judged with its load (F3)

summer_gain now instantiates the quantizer itself with ckq low, so the summer carries the seven comparators in their reset state, the ladder and the quantizer's wire loads, and the summer configuration extracts all three drawn leaves. Its window is centred on the gain that the ladder's ends need for a quantizer gain of 1, 7/(8 + 2 Re), 5 % either way. `signoff run signoff/summer.toml -j 1` (commit 7022ebd):

| Load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| summer alone (before) | 0.177 | | | |
| schematic comparators, ladder, wire loads (scratch, tt only) | 0.1653 | | | |
| extracted comparators, ladder, wire loads | 0.1497 | 0.1517 | 0.1521 | 0.1469 |

The extracted figure is the loop's (0.1494 in the model bench's quantizer_thresholds run, 0.1497 in the loop fit at tt). With 15-unit ends (window 0.1750 to 0.1934) the row missed at every corner, which is what the ramp's 19 % spread had shown.

### Offset bench at the channel's timing (F4)

quantizer_offset on PWL phases was moved to the channel's 75 ns of tracking in two ways, at tt with the extracted leaves (scratch clones of commit 4c26055, the first ten seeds):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| PWL phases, 35 ns of tracking (the committed deck) | -12.25 | -47.25 | -31.25 | -92.75 | -47.25 | -3.25 | -40.75 | -12.75 | -20.75 | -58.25 |
| PWL phases at the clock_gen timing of tt, 76.7 ns of tracking | -11.75 | -46.25 | -30.75 | -91.25 | -46.75 | -2.75 | -40.25 | -13.25 | -20.75 | -57.75 |
| clock_gen itself, loaded as in quantizer_thresholds, 76.7 ns of tracking | -6.25 | -39.25 | 4.25 | 100.25 | -20.25 | -86.75 | 61.75 | -17.75 | 46.25 | 29.25 |

The tracking time moves no sample by more than 1.5 mV (at 60 s of CPU a sample against 49 s), so the tap and summing-node kicks have settled in 35 ns. The clock generator's own phases move samples by up to 193 mV, with a sigma of 53.9 mV over these ten against 26.7 mV for the PWL deck on the same seeds (50.2 mV over all 30). Sample 4 at u = 0 decided low whatever the first decision had been (first strobe at -200, 0 and +200 mV), so this is not memory of the previous decision. The cause was not traced; the edges and complement skews of the generator's lines, the strobe's position against the bottom-plate edge and its supply, which here goes through 1 ohm, are what differ. The clock_gen deck takes 297 s of CPU a sample against 49 s, because most of its 1700 time points a trial fall on the generator's edges, so 120 samples would take about 10 CPU hours. It is not in CI. The committed deck keeps its PWL phases, and review_f4_offset_tracking stays open in signoff/pending with this comparison; a deck that runs the ten trials of a sample as ten clocks of one transient is the next step.

That next step is now the deck. bench/quantizer_offset.sp runs a sample's ten trials as ten clocks of one transient, clocked by clock_gen through bench/clock_phases.inc, so the summing node, the taps, the comparators and the clock carry their state from one trial to the next as in the loop, and each corner gets its own phase timing. Clock 0 settles at u = 0, and the run stops 25 ns after each clk fall, reads q 15.4 ns after the strobe as before, alters u during phase 2 and resumes. The clock generator is placed after every measured device, because the kit draws mismatch in netlist order. That order is also why the clock_gen deck above moved the samples so much: it placed the generator ahead of the summer and the comparators, so each seed dealt them other draws. An unpowered clock generator placed ahead of the summer in the PWL deck moved seeds 1, 4 and 9 from -73.75, 28.25 and 140.25 mV to 20.75, -79.25 and 30.25 mV, and the new deck with its include moved ahead of the summer read -8.25 and 40.25 mV for seeds 1 and 2 against -71.25 and -16.75 mV. So the 53.9 against 26.7 mV above compared two sets of draws, not two timings.

Before and after at tt on the same draws, extracted leaves (scratch clones of commit e1ad783, `signoff sim signoff/dsm.toml quantizer_offset --corner tt -j 1`, the first ten seeds, one deck after the other):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| PWL phases, 35 ns of tracking | -73.75 | -16.75 | 35.25 | 28.25 | -19.75 | 21.25 | 23.75 | 72.25 | 140.25 | 17.75 |
| ten clocks of one transient from clock_gen | -71.25 | -16.75 | 32.75 | 29.25 | -18.75 | 18.75 | 23.25 | 69.25 | 136.25 | 18.75 |

No sample moves by more than 4 mV, and the larger moves come with the larger offsets (about 3 % on seeds 8 and 9). Over 30 seeds the new deck reads 46.4 mV at tt (mean -7.4 mV), 43.7 mV at ss_cold, 58.1 mV at ss_hot and 48.1 mV at ff_hot, against 47.8, 44.5, 61.2 and 50.1 mV for the PWL deck on the same draws in the clean-clone run of commit ab829a2 (the three other corners with the committed deck, in a clone of the commit before 8e066ae with that commit's deck applied, `signoff sim signoff/dsm.toml quantizer_offset --corner C -j 1`, 1.7 to 2 minutes a sample with five other simulations running; no sample stopped). The PWL deck's ten seeds above differ from the ten of the earlier table because the 46-unit ladder dealt the draws again.

The new deck takes 106 s of CPU a sample at tt on average (86 to 119 s over 29 samples with three to four other simulations running, 98.6 s alone for seed 1) against 45 s for the PWL deck, so its 120 samples cost about 212 CPU minutes against 90. Most points fall on the generator's edges (about 280 in the 3 ns after each clk rise and 410 between 78 and 95 ns), so KLU, which takes a fifth off the run, and a step cap of 1 ns, which gave the same seed-1 result as 0.5 and 2 ns, are set in the deck.

comparator_delay, which judges the specification's resolve-time row, is now clocked by clock_gen from the end of a phase 2, so its operating point has p2r holding the summing node and every comparator in reset. It goes straight to gmin stepping and sets the seven SR latches low, and the fallback to a transient operating point is gone from its log. `signoff run signoff/comparator.toml -j 1`: 3.949 ns at ss_cold against 3.999 ns before; `signoff sim signoff/dsm.toml comparator_delay --corner ss_cold -j 1`: 4.004 ns against 4.106 ns.

### Offset attempts on the mended timing

The model says how far the offset must go. The model bench's parameters at ss_hot (clean-clone run of commit a363c3e) with its seven thresholds replaced by their ideal places plus a Gaussian draw (scratch script, four draws a sigma, eight seeds each, `scripts/run_model.py ... --set thresholdK_v=...`), worst of eight seeds:

| Threshold sigma at the input | Draw 1 | Draw 2 | Draw 3 | Draw 4 |
|---|---|---|---|---|
| 0 (ideal thresholds) | 70.90 dB | | | |
| 5 mV | 70.77 | 71.20 | 70.94 | 70.55 |
| 8 mV | 70.72 | 70.98 | 70.54 | 70.63 |
| 12 mV | 70.21 | 69.83 | 70.25 | 70.81 |

So 12 mV leaves the worst corner at about 70 dB, and the rest of that corner's margin goes to ota1's noise (24 uV at ss_hot) and the other impairments, which hold the ideal-threshold figure at 70.9 dB.

Two more attempts were made on the schematic at the F1 timing (offset deck of commit 4c26055, a scratch configuration without the three layout keys, 30 seeds each):

4. The second attempt rebuilt (a tail never switched off, here 1u/6u with its gate on vdd at 14.5 uW a comparator, 12u/2u signal and 10u/2u threshold inputs, an 8u/1u latch, 94 fF summer units with no hold capacitors, 15-unit ends): 13.57 mV at tt. Its earlier 8.6 mV came from the deck that started each trial in reset and does not hold.
5. The same idea resized (a 1u/6u tail at 12.8 uA, 24u/1u signal and 18u/2u threshold inputs, a 6u/1u latch, the branch-node reset devices removed and the equalizer kept, 125 fF units with no hold capacitors, 8-unit ladder ends): 11.19 mV at tt and 8.06 mV at ss_cold, with the quantizer bench at tt placing every threshold within 0.111 LSB (p2r margin 1.78 ns), a resolve time of 6.19 ns at ss_cold and comparator_offset 1.43 mV at tt. The seven comparators then draw 107 uW against 8 uW, 99 uW more. At ss_hot two of 30 samples stopped with a time step too small at 7.4 ns (node vcm), so that corner has no figure. The threshold pair is smaller in W/L than the signal pair because the unheld summing node droops about 250 mV during the strobe while the taps hold, which tilts the current towards the threshold pair.

Attempt 5 meets the row on the schematic at two corners, by 7 % at tt, and it is neither drawn nor extracted, and the drawing moved the present design's offset from 35.5 to 51.0 mV. It is the starting point of the next step, not landed here.

Attempt 5 was then drawn in the compact style (scratch clone of commit e1ad783 with the attempt and the compact drawing's script, not landed). Each input pair is one diffusion strip with shared strips in the order ACCA (signal, four 6u fingers) and BDDB (threshold, four 4.5u fingers), mirrored about the axis with the nets swapped, and the 1u/6u tail stands upright on the axis. The summer loses its hold capacitors. The three leaf configurations (`signoff run signoff/NAME.toml -j 1`) and the PWL offset deck with the extracted leaves:

| Figure | Goal | Attempt 5 drawn |
|---|---|---|
| DRC, LVS of comparator, summer, ladder | clean, match | clean, match (29, 42 and 31 devices) |
| comparator area | below 1200 um2 | 1104.5 um2 |
| extracted transistors | at most 1.5 times 29 | 42 |
| resolve time, ss_cold, extracted | at most 1.5 times the schematic's 6.19 ns | 6.48 ns |
| sp, sn load from the drawn wiring | | 7.98, 8.00 fF |
| quantizer ramp at tt, 8-unit ends | at most 0.25 LSB | 0.151 LSB, p2r margin 1.455 ns |
| quantizer_input_offset, 30 seeds | at most 12 mV | 10.60 mV at tt, 8.35 mV at ss_cold |
| summer_gain | 7/24 = 0.292 for 8-unit ends | 0.1623 at tt, 0.1655 at ss_cold, 0.1751 at ss_hot, 0.1550 at ff_hot |

So the drawn attempt still holds the offset row at tt and ss_cold. A first drawing with sp and sn routed twice as far (11.9 fF of wiring) lowered the summer's gain from 0.168 on the schematic to 0.161 and put the ramp at 0.309 LSB, and 10-unit ends gave 0.324 LSB. The second drawing halved those tracks. Three things keep it out of the product for now:

- Its thresholds are set by the ratio of the two pairs' transconductances as much as by the ladder: 8-unit ends place them right while the summer's static gain asks for about 18. The pairs differ in W/L (24 against 9), so that ratio, and with it the quantizer gain, is expected to move with the inversion level over the corners. ss_hot, ff_hot and the crossings were not run.
- The p2r margin is 1.455 ns against 1 ns, thin for the slow corners.
- On the first drawing the PWL offset deck stopped at ss_cold on one sample (time step too small at vcm, 2.42 ns into every trial with a nonzero input), and trap, reltol 1e-3 or a 0.1 ns step cap each carried it through in a scratch copy. The second drawing did not stop there, and the channel was not run with either.

The drawing of the ladder also failed DRC (Metal2 spacing) and LVS (both references shorted to the substrate) with 9-unit ends, 26 units in all. The likely cause, not traced, is that the tap capacitors' row then falls below the resistor row, so its vss vias reach the reference routes. The 19-unit ends of the product draw cleanly (ladder_drawing_odd_ends in signoff/pending).

6. A static preamplifier ahead of the latch, the plan's third way, on the schematic (scratch clone of commit e1ad783, a configuration without the three layout keys, not landed). Two NMOS pairs of 20u/1u, one for sp and sn and one for tp and tn, each on its own rppd tail of about 78 kohm, share rppd loads of about 99 kohm, so the load drop is a fixed ratio of the tail voltage and no bias port is needed. Its gain alone is 4.5 at tt, 5.1 at ss_cold, 3.6 at ss_hot and 4.1 at ff_hot, at 10.2 uA a comparator. The StrongARM behind it keeps one input pair of 16u/0.5u and the rest of the present latch. The summer doubles (Cu 500 fF, C1 1 pF, C2 250 fF, 1.75 pF of MIM a side against 1.375 pF) and loses its hold capacitors, and the ladder ends become 14 units. At tt unless named:

| Figure | Goal | Preamplifier attempt |
|---|---|---|
| quantizer_input_offset, 30 seeds | at most 12 mV | 11.43 mV at tt, 11.02 mV at ss_cold |
| comparator_offset, 30 seeds, 1.08 V | at most 10 mV | 2.23 mV |
| resolve time at ss_cold | at most 10 ns | 1.02 ns |
| quantizer ramp, 14-unit ends, reltol 1e-4 | at most 0.25 LSB | 0.056 LSB, -1.13 % spread, p2r margin 8.58 ns |
| summer_gain | 7/36 = 0.1944 for 14-unit ends | 0.1920 |
| seven comparators | about 100 uW more at most | 86 uW more (13.48 uW each against 1.19) |

Here the summer's static gain predicts the ladder count within 1.2 %, where the present comparator is 3 to 10 % off depending on its drawing: the preamplifier keeps the latches' kickback off the summing node, so the quantizer gain no longer rests on the decisions of the other comparators. With 15-unit ends the ramp read -5.5 % and 0.166 LSB, and 14 units mend it. A first version with a 4u latch pair and 15-unit ends read 10.19 mV at tt, and with 14-unit ends 11.81 mV at tt and 11.30 mV at ss_cold on a new deal of draws; the 16u pair moved the same seeds by 0.1 to 0.9 mV. The preamplifier alone reads 1.74 mV (DC, 200 seeds), which predicts about 9.1 mV at the input, so about 1.4 mV of the comparator's figure comes from the latch side by a path not yet found. ota1 and ota2 driving the larger summer still met their phase margins at tt and ff_hot (ota1 63.1 deg at ff_hot, the lowest).

It meets the row on the schematic at tt and ss_cold by 5 to 8 %, with no drawing yet, and the drawing has moved every comparator before. The committed quantizer bench at its reltol of 1e-3 stops with it too, at the clock generator's strobe-end edge (at 0.716 us with the first versions and 15.56 of 16.09 us with the last), while at 1e-4 it ran through. ss_hot, ff_hot, the crossings, the channel, the model and overload were not run with it.

### Compact comparator drawing

A first cut of the compact drawing of the present comparator (two device rows mirrored about the axis, 16 common-centroid input fingers of 2u/0.5u at the row ends, the tail as two fingers with its drain on the axis, no dummies, short hand-placed Metal2 tracks, every pair crossing the axis once) was made in a scratch clone of commit 4c26055. `signoff run signoff/comparator.toml -j 1` passed DRC and LVS:

| Figure | Goal | Compact drawing | Present drawing |
|---|---|---|---|
| area | below 1200 um2 | 917.3 um2 | 5077 um2 |
| extracted transistors | at most 46 | 45 | 63 |
| resolve time, ss_cold, extracted | at most 1.5 times the schematic's 1.10 ns | 1.41 ns | 4.0 ns |
| on to op | | 1.92 fF | 12.5 fF |
| on, op to vss | | 2.22, 2.24 fF | 8.3 fF |
| ckq to sp, sn | | 0.000, 0.003 fF | 1.24 fF |

The ladder and summer configurations still passed with it, and the planted ladder fault still applies. Loaded by it, summer_gain reads 0.1564 to 0.1603 over the corners (commit 7022ebd with the drawing). It is not landed, because the quantizer bench, at its reltol of 1e-3, stops with a time step too small at vdd near a strobe edge with it (at 0.39 us at tt and ss_cold with the present clock, and at 1.18 to 3.67 us in the helper's clone), while the same deck at the configuration's 1e-4 ran through (16.7 minutes) and placed the thresholds 1.268 times their spacing with 15-unit ends, wider than its gain alone predicts. One nanofarad at the bench's supply pin, as the channel decks have, carried the truncated bench past 0.39 us, and the overload deck, which has it, ran its first 3 us at tt and ss_cold with the compact drawing. Landing it needs the quantizer bench run through at every corner and crossing and a ladder fitted to its wider spread.

A second pass with the same drawing on commit e1ad783 (scratch clone, the drawing's patch applied, extracted leaves) ran the quantizer bench at the configuration's reltol of 1e-4 and refitted the ends to 20 units (7/48 needed), the count that the 1.268 spread of the 15-unit run asks for. `signoff sim signoff/dsm.toml quantizer --corner C -j 1`, 15 minutes a corner with six other simulations on the cores:

| Corner | threshold_error_lsb | threshold_gain_error_pct | alpha_track, alpha_hold | Summing node minus taps | p2r_margin_ns |
|---|---|---|---|---|---|
| tt | 0.111 | -2.44 | 0.1583, 0.1629 | 1.0 mV | 8.23 |
| ss_cold | 0.152 | -0.25 | 0.1598, 0.1630 | 1.3 mV | 11.28 |

So on the ramp the compact drawing with 20-unit ends places the thresholds as the present drawing does with 19. Three other measures do not agree with that count:

- summer_gain, loaded by the compact comparators (`signoff run signoff/summer.toml -j 1`, window re-centred on 7/48), reads 0.1564 to 0.1603 against 0.1385 to 0.1531, 7 to 10 % above the gain that 20-unit ends need. With the present drawing the static gain and the ramp agree within about 3 %.
- The effective gain that the ramp implies at tt, 7/48 times 1.024, is 0.149, 5.5 % below the summer's own 0.158 in the same run. With the present drawing it lies 3 to 6 % above the static gain. We read this as kickback of the seven comparators on the shared summing node: those that decide early move sp and sn by an amount that grows with how many decided each way, which is linear in the index of the comparator that is deciding and so acts as a gain. Its sign and size depend on the drawing's loads on the latch and branch nodes, which the compact drawing cut by a factor of four to six.
- The loop's fit (make overload_reference's run and path_gains.py) at ss_cold read a quantizer gain of 0.9446 from three comparators before the run stopped at 14.0 us, where the ramp reads 1.0025.

The channel decks do not run with the compact drawing. The overload deck (gear, reltol 1e-3, 1 ohm and 1 nF at the supply) stopped with a time step too small at node vdd at tt at 2.28 us and at ss_cold at 14.0 us. Every stop in the channel fell about 80 ns into the clock period, 2 ns after clk falls, where the strobe begins. The quantizer bench at reltol 1e-3 with the same 1 nF at its supply stopped at 3.20 us at tt, also at a strobe's start, and a cut of it that writes every node from 1.80 us on stopped at 1.810 us, at a strobe's end. Four changes were tried one at a time:

| Change | Quantizer bench cut | Overload deck, tt | Overload deck, ss_cold |
|---|---|---|---|
| none | stops at 1.810 us | stops at 2.28 us | stops at 14.00 us |
| 2, 1 and 2 fF of wire load on ckq_b, ckq_mid and strobe_on in clock_gen | runs to its end at 3.3 us | stops at 11.96 us | stops at 6.81 us |
| itl4 = 100 | stops at 1.810 us | not run | not run |
| abstol = 1e-10 | runs to its end | stops at 4.62 us | stops at 7.12 us |
| method = trap | runs to its end | stops at 15.56 us | stops at 8.53 us |

None carries the channel through, and the cause was not found. In a cut of the overload deck at tt that writes every node from 2.265 us on and stops at 2.2773 us like the whole run, every node lies between rails up to the stop. The last accepted steps grew from 74 to 117 ps while the SR-latch inputs (sb, rb) of five comparators fell by about 1 V in one step, and the next step was cut to 1e-21 s without converging. The compact drawing regenerates about three times faster than the present one (1.41 ns against 4.0 ns at ss_cold), and seven comparators do so within a fraction of a nanosecond of one another at every strobe. It stays out of the product: landing it needs the channel decks to run through, and a ladder count that the summer's static gain, the ramp and the loop agree on, which with this comparator they do not.

### Comparator offset with more samples

comparator_offset_sigma read 11.62 mV at ff_hot in the clean-clone run of commit ab829a2 and 7.68 mV with the 15-unit ladder on other mismatch draws. The same bench with 100 samples, on a clean clone of that commit (`signoff sim signoff/dsm.toml comparator_offset --corner C --samples 100 -j 1`, 1.08 V):

| Corner | Samples 1 to 30 | 31 to 60 | 61 to 90 | All 100 |
|---|---|---|---|---|
| tt | 9.34 | 7.28 | 8.53 | 8.72 mV |
| ff_hot | 11.62 | 9.04 | 10.31 | 10.72 mV |

Sets of 30 differ by up to 28 %. At ff_hot the comparator's sigma is about 10.7 mV, above the 10 mV row, and 11.62 mV is an ordinary set of 30 from it. The 7.68 mV of the other draws lies low for 30 samples of that sigma (a chance of about 1.4 %, from 200,000 sets of 30 Gaussian draws in a scratch script), so a renewed deal of draws can explain it, though that is not proven. The row is missed by the design, not by the draw, and only a comparator change mends it.

### Ladder refit

The ends became 19 units, which scales the thresholds by 38/46 from the 15-unit runs above (commit 8e5cdf5). The slow ramp with the extracted leaves, `signoff sim signoff/dsm.toml quantizer --corner tt,ss_cold,ss_hot,ff_hot -j 4` in a clone of that commit:

| Corner | threshold_error_lsb | threshold_gain_error_pct | Summing node, taps | p2r_margin_ns |
|---|---|---|---|---|
| tt | 0.111 | -2.44 | 0.6074, 0.6038 V | 7.19 |
| ss_cold | 0.112 | -2.44 | 0.6078, 0.6044 V | 8.59 |
| ss_hot | 0.112 | -1.13 | 0.6080, 0.6055 V | 11.31 |
| ff_hot | 0.151 | +1.06 | 0.6063, 0.6032 V | 5.89 |

The ramp steps 18 mV a clock, so each transition is placed within +-0.079 LSB, and the spread between corners is now 3.5 %.

In the loop, the same runs as for F1 in a clone of commit 8e5cdf5:

| Corner | Quantizer gain (path fit) | Peak x1, x2 of the tone after clock 16 | Overload: last clock outside +-150 mV | Overload: peak x1, x2 after clock 16 |
|---|---|---|---|---|
| tt | 1.0628 | 100.6, 136.1 mV | 10 | 118.0, 141.9 mV |
| ss_cold | 1.0031 | 89.1, 121.2 mV | 20 | 142.5, 176.0 mV |

Both states stay within 20 % of the ideal loop's 114 mV with the tone alone, x2 at tt by 0.7 mV. The loop's quantizer gain is within 5 % of 1 at ss_cold and 6.3 % above it at tt, where the ramp reads 2.4 % (about 1.025), so ramp and loop still differ by about 4 % at tt. At ss_cold the overload still needs 20 clocks and leaves x2 at 176 mV, beyond 1.3 times 114 mV, so loop_quantizer_gain and overload_recovery stay open with these figures.

The five crossings with 19-unit ends (`signoff sim signoff/records/crossings.toml quantizer --corner ... -j 5`, same clone):

| Crossing | threshold_error_lsb | threshold_gain_error_pct | Summing node minus taps | p2r_margin_ns |
|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 0.151 | +1.06 | 5.3 mV | 7.51 |
| ss, 1.32 V, -40 C, wcs | 0.166 | -4.62 | 2.3 mV | 6.63 |
| ff, 1.08 V, -40 C, bcs | 0.111 | -2.44 | 5.6 mV | 5.07 |
| ss, 1.08 V, -40 C, bcs | 0.111 | -2.44 | 5.3 mV | 6.64 |
| ff, 1.32 V, 85 C, wcs | 0.111 | +0.19 | 1.6 mV | 7.19 |

quantizer_threshold_error is met at all five. The three that missed (ff and ss at 1.08 V, -40 C with bcs passives, and ff at 1.32 V, 85 C with wcs passives) are rows of our own in CI, in the configuration crossings (signoff/crossings.toml), which holds only the quantizer bench and that row at those three corners and does not include the locked limits.

With the refit, the model bench (`signoff sim signoff/dsm.toml model --corner C -j 2`, same clone) reads 70.51 dB at tt, 71.28 at ss_cold, 69.72 at ss_hot and 69.66 at ff_hot for the worst of eight seeds, against 66.84, 66.53, 64.40 and 66.76 dB before, with thresholds from the same seed-11 draw that still carry 48.5, 51.0, 65.6 and 50.0 mV rms of offset. The thresholds no longer close up with the common mode, and the largest errors now push the outer thresholds outwards (+86 to +117 mV on the top one), which the loop tolerates better. model_sndr (68 dB) is met at every corner. The 70 dB at the worst corner that the redesign asks is not (model_sndr_margin in signoff/pending), and the Cs2 fault, which read 28.3 to 31.4 dB, now has a passing row to fail.

### Run time of the changed benches

| Bench | Before | After | What changed |
|---|---|---|---|
| quantizer, one corner | 9.4 to 9.7 min (section Run time) | 15.2 to 16.1 min with four to six other simulations on the cores, 12.2 to 13.5 min a crossing | the 46-unit ladder and the new clock; not timed alone |
| comparator_delay, ss_cold | 65 s | 114 s | clocked by clock_gen (the helper's runs of commit 4c26055) |
| summer_gain, one corner | 8 s (tt, schematic comparators) | 12 s (tt) | the whole quantizer with its extracted leaves as its load |
| crossings configuration | new | three quantizer runs, about 40 CPU minutes | rows of our own |
| quantizer_offset, one sample | 45 s (tt) | 106 s (tt, with three to four other simulations); 133 s on average in the sign-off run of commit ecadbd0, 265 minutes for the 120 samples | ten clocks of one transient from clock_gen, KLU, 1 ns step cap |

### Clean-clone sign-off run of commit ab829a2

`bash .ci/run` on a clean clone (empty HOME, CI=true, nothing else on the machine) took 4701 s (78.4 min) and ended with exit 2, for two items not on the open list:

- comparator_offset_sigma, a row of the specification, read 11.62 mV at ff_hot, 1.08 V (9.96 at ss_hot, 9.34 at tt, 6.73 at ss_cold) against 10 mV, where the run of commit 3bb1959 read 7.68 mV at worst. Rerun alone at ff_hot with only design/ladder.sp taken back from commit f4b0f24 (`signoff sim signoff/dsm.toml comparator_offset --corner ff_hot -j 4`, scratch clone), it read 7.68 mV again. Every sample changed, not by a common shift (sample 1 at ss_cold from -10.20 to 1.29 mV), while the four corners of the new run stay correlated with each other. That points to the kit's mismatch draws being dealt out again once the extracted ladder holds eight more resistors, rather than to the ladder's impedance, which at the middle tap moved from about 25 to 30 kohm behind 1.4 pF of tap capacitance. This was not proven. Either way the row sits near its limit, and it is listed open in signoff/pending. The offset attempts' comparator read 1.43 mV at tt on the schematic.
- The crossings configuration ran at low priority beside the channel, and two of its three quantizer runs (about 13 minutes alone) had not finished when their 60-minute time-out ended them. The time-out is now 120 minutes.

Everything else matched the runs above: pytest 93 passed and 1 expected failure, lock PASS, 25 of 27 spec items of the modulator, dc_error 0.1116 %FS, power 349.14 uW, comparator_resolve_time 4.006 ns, model_sndr 69.66 dB at worst (ff_hot), model_agreement 0.1116 %FS, quantizer_threshold_error 0.151 LSB at worst, quantizer_reset_margin 5.89 ns, clock_nonoverlap 1.644 ns, dwa_sel_late_moves 0 at every corner, and the DWA flow's figures as before. All three planted faults were caught, the Cs2 fault included, now that model_sndr passes without it. quantizer_input_offset read 47.8, 44.5, 61.2 and 50.1 mV at tt, ss_cold, ss_hot and ff_hot (listed open). The comparator, ladder and summer configurations passed. No whole clean-clone run of the commit with these two changes (780ea67) was made in this revision. Its crossings configuration alone on a clean clone (`signoff run signoff/crossings.toml -j 3`, nothing else running) passed in 631 s, with quantizer_threshold_error 0.111 LSB at all three crossings.

The clock generator and its phase loads, the same fourteen lines in the quantizer, quantizer_thresholds and comparator_delay decks, now come from one include (bench/clock_phases.inc, commit e059bb9), expanded where the lines stood. Rerun on a clean clone of that commit, each printed the figures of the run of commit ab829a2 to the digit: comparator_delay 4.0062 ns at ss_cold and 3.9477 ns in the comparator configuration, quantizer 0.111159 LSB and 7.19 ns at tt, and the model bench, whose thresholds come from quantizer_thresholds, 70.507927 dB at tt.

### Clean-clone sign-off run of commit ecadbd0

`bash .ci/run` on a clean clone (empty HOME, CI=true, nothing else on the machine) took 6048 s (100.8 min) and ended with exit 0: pytest 93 passed and 1 expected failure, the lock passed, the modulator's spec stage (4929 s) was open only on comparator_offset_sigma and quantizer_input_offset, both in signoff/pending, and all three planted faults were caught (1096 s). The comparator, ladder, summer and crossings configurations passed. Every figure other than quantizer_input_offset is that of the run of commit ab829a2 to the printed digit (comparator_offset_sigma 11.615 mV at ff_hot, dc_error 0.1116 %FS, power 349.14 uW, model_sndr 69.66 dB at worst, quantizer_threshold_error 0.151 LSB). quantizer_input_offset, now from the deck at the channel's timing, read 46.4, 43.7, 58.1 and 48.1 mV at tt, ss_cold, ss_hot and ff_hot, the figures of the scratch runs in section Offset bench at the channel's timing (F4).

The new offset deck set the run's length. Its 120 samples took 112 to 224 s each (133 s on average, 265 minutes in all, read from the samples' file times) and ran from minute 38 to minute 83 beside the channel, against about 90 CPU minutes for the PWL deck, so the spec stage took 82 minutes against 61. The crossings configuration, whose three quantizer runs start at low priority beside the modulator's runs, took 5647 s, with its last run starting at minute 78. The whole run is 0.8 minutes over the 100 minutes that the quantizer redesign asks and 19 minutes inside CI's limit.

## Model over comparator draws

The model bench used to bisect the seven thresholds once with the kit's mismatch sections at seed 11, so its eight seeds drew noise and unit mismatch around one draw of the comparators, and model_sndr (69.66 dB at worst in the run of commit ab829a2) stood on that draw. From commit ad63d14 the bench bisects the thresholds on nominal devices (six trials over +-40 mV, 1.25 mV resolution) and every seed of the model draws the seven comparator offsets anew, from a Gaussian whose sigma is the corner's 30-seed quantizer_input_offset: 46.4 mV at tt, 43.7 at ss_cold, 58.1 at ss_hot and 48.1 at ff_hot (the offset deck at the channel's timing, extracted leaves, section Offset bench at the channel's timing (F4), and the same figures in the clean-clone run of commit ecadbd0). A bisection of every draw on transistors would cost about an hour a corner, so the sigma is typed into the bench's command and must be measured again whenever the quantizer leaves change (model_offset_sigma_source in signoff/pending).

`signoff sim signoff/dsm.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 4` on the tree of commit ad63d14, extracted leaves, SNDR of each seed:

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.46 | 68.34 | 71.10 | 68.61 | 71.31 | 68.47 | 68.41 | 67.54 | 67.46 dB |
| ss_cold | 68.60 | 68.78 | 70.94 | 69.91 | 71.24 | 68.63 | 68.40 | 68.27 | 68.27 dB |
| ss_hot | 66.04 | 67.18 | 69.31 | 68.52 | 69.26 | 66.68 | 66.80 | 66.48 | 66.04 dB |
| ff_hot | 68.04 | 68.22 | 70.84 | 69.92 | 70.82 | 68.04 | 67.75 | 67.11 | 67.11 dB |

model_sndr is missed at tt, ss_hot and ff_hot, so the row, and with it the Cs2 fault, is listed open. Seeds 3 and 5 draw small offsets and read about 71 dB at every corner, close to the 70.9 to 71.4 dB that the other impairments leave with ideal thresholds (section Model and section Offset attempts on the mended timing). The nominal thresholds lie within 11 mV of their ideal places (threshold4 at -4.4 to -5.6 mV), and the summer gains read alpha_u 0.1469 to 0.1519, as in the summer configuration. Each corner took about 7.8 CPU minutes (467 s at tt, printed as model_cpu_s), 5.5 minutes of wall time of it in the threshold bisection with the cores shared by two other workers, against about 10.2 CPU minutes with the seed-11 draw of seven trials over +-200 mV.

## Preamplified quantizer

The offset of the quantizer referred to the loop input (44 to 58 mV sigma) set model_sndr over comparator draws, so the three quantizer leaves were redesigned along the plan's preamplifier path.

- **Comparator.** A static differential-difference preamplifier stands ahead of the StrongARM latch. Two equal NMOS pairs of 12u/1.5u, one on (sp, sn) and one on (tp, tn), each on its own rppd tail of about 80 kohm, share two rppd loads of about 100 kohm. Load and tail are the same rppd, so the load drop is a fixed share of the tail voltage and no bias line is needed. The latch keeps one 16u/1u input pair on the preamplifier outputs ap and an, and its cross-coupled devices grew to 6u/0.5u. Reset, equalizers, output inverters and the NAND SR latch are those of the previous comparator.
- **Summer.** No hold capacitors, because the preamplifiers keep the latches' kickback off the summing node. Cu is 750 fF (six 125 fF units), C1 1.5 pF and C2 375 fF, and the switches scale per unit. MOS gate is about 20 % of the node. A 4 fF MIM from p1d to each top plate cancels the lift that the 2:1 PMOS halves of the track switches give the floating array when p1d opens (12 to 15 mV, which against resistor tails would scale the thresholds by 3 to 5 %).
- **Ladder.** Core segments of three rppd units and end resistors of 35 units, which need a summer gain of 21/94 = 0.2234; 94 units draw about 1.6 uA.

Four departures from the plan came out of the schematic runs (a scratch clone, `signoff sim signoff/dsm.toml BENCH --corner C --schematic`):

- rppd loads instead of PMOS loads that are part diode. Each load carries the current of both pairs, so its mismatch counts about twice: with diode and cross-coupled PMOS loads the loads alone gave 3.52 mV at the comparator at ss_cold on (t1, t7), against 1.77 mV for the pairs and 1.14 mV for the latch, and the output time constant was 25 ns.
- The preamplifier's gain is 3.4 to 4.6 at balance over the corners (2.4 to 3.1 at the outer thresholds), not 4 to 5, because longer loads leave the pairs 0.07 V of drain-source voltage at ff, 1.08 V, 85 C.
- Cu of 750 fF instead of 500 fF. With 500 fF the offset read 10.14 mV at tt, and the pairs alone predicted 11 to 11.6 mV at ff_hot.
- Ladder segments of several units, so that the end count can follow the summer's gain in steps finer than a segment. The drawn leaves gave 0.2136 to 0.2282 over the corners, so three-unit segments with 35-unit ends centre the window, where two-unit segments with 23-unit ends (the schematic's fit) left ff_hot 0.4 % outside it.

On the schematic (commit 1b491ab of the scratch clone, 23-unit ends on two-unit segments), every row that the quantizer leaves touch was met at every corner that was run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comparator_offset, 30 samples, 1.08 V | <= 10 mV | 2.08 | 2.06 | 2.11 | 2.39 |
| comparator_delay | <= 10 ns | 1.11 | 1.68 | | |
| quantizer_input_offset, middle comparator | <= 12 mV | 8.69 | 8.23 | 8.72 | 9.71 |
| quantizer offset, outer comparator on (t1, t7), scratch copy of the deck | | | 9.11 | | 10.31 |
| threshold_error_lsb, deck at reltol 1e-3 | <= 0.25 LSB | 0.056 | 0.167 | 0.167 | 0.103 |
| p2r_margin_ns | >= 1 ns | 8.05 | 11.21 | 14.24 | 6.27 |
| ota1 DC gain, PM, hold PM, CM PM | 60 dB, 60, 45, 45 deg | 66.0, 69.4, 64.3, 94.6 | | | 65.5, 63.0, 51.7, 100.1 |
| ota2 DC gain, PM, hold PM, CM PM | 60 dB, 60, 45, 45 deg | 65.8, 84.8, 65.0, 99.2 | | | 65.8, 79.9, 57.0, 104.2 |

The channel at tt ran through on the schematic with dc_error 0.1116 %FS and 425.85 uW, and `make overload` recovered in 7 clocks at tt and at ss_cold (10 and 20 before). The seven comparators draw 93 uW at tt, 85 uW more than before. The outer comparator reads 6 to 11 % more than the middle one, which the offset rows do not judge (offset_outer_comparators in signoff/pending).

The three leaves were then drawn by layout/flash.py. The comparator is 3426 um2 (against 5077 um2 before): the four rppd resistors stand in one row above the transistors, the two loads side by side across the axis with a tail outside each, the two input pairs form one cross-coupled quad with their centroids on the axis, and the latch input pair shares the quad's rows. Its extraction holds 74 devices and 334 fF of wiring, 10.8 and 11.0 fF on sp and sn, 24.9 and 25.1 fF on ap and an, with no coupling from ckq to any of them. The summer array is built from its unit counts with each group's centroid at the centre of its half. The ladder drawing now follows the string and tap nodes of design/ladder.sp, so it draws any segment length, and its references leave the row sideways: the 9-unit ends that failed DRC and LVS before had put the tap capacitors' vss straps across the reference routes, and every end count from 9 to 20 then drew clean.

The first drawing of the comparator, with the PMOS loads, stopped the quantizer bench at ss_cold at its reltol of 1e-3 (time step too small at node vdd at 6.815 us, where the strobe ends after gear had stretched its step to about 0.45 ns). Run directly in ngspice on signoff's deck, a 0.25 ns step cap and trtol = 1 carried it through (17 and 21 minutes against about 11), while a 0.5 ns cap, rshunt = 1e10 and a 1 nF supply capacitor stopped it earlier, and reltol 1e-4 ran through. The final drawing ran through at the deck's own settings with 23-unit ladder ends, but with the final 35-unit ends it stops at ss_cold at 6.175 us (section Clean-clone sign-off run of commit 5046093 below), so no setting has been changed yet (Design failures, section Layout).

With the drawn and extracted leaves (`signoff sim signoff/dsm.toml BENCH --corner C -j N` and `signoff run signoff/NAME.toml -j 1`; quantizer_input_offset at tt and ss_cold on commit 225ce7f, the quantizer bench at tt in the clean-clone run of commit 5046093, the rest in scratch clones of the same design files, whose runs were lost with their machine after their figures were written down):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| quantizer_input_offset, 30 samples | <= 12 mV | 9.72 | 9.51 | 9.49 | 10.04 |
| threshold_error_lsb | <= 0.25 LSB | 0.056 | stops (section below) | 0.167 | 0.151 |
| p2r_margin_ns | >= 1 ns | 7.73 | stops (section below) | 13.41 | 5.55 |
| summer_gain | 0.2123 to 0.2345 | 0.2214 | 0.2268 | 0.2282 | 0.2136 |
| comparator_resolve_time | <= 10 ns | | 2.20 | | |
| comparator_offset, 30 samples, 1.08 V, two-unit ladder segments | <= 10 mV | | 2.16 | | 2.20 |

The channel with the drawn leaves and the 23-unit ends ran through at tt and ss_cold (58 minutes of wall time at ss_cold with eight to nine simulations on the eight cores): dc_error 0.1116 %FS at both, model_gap_pct 0.1116 at both, sel_late_moves 0, power 424.57 uW at tt. With the final ladder, the loop's path fit (`make overload_reference`) read a quantizer gain of 1.0615 at tt and 0.9589 at ss_cold, with x1 and x2 peaking at 96.4 and 119.3 mV at tt and 92.5 and 113.8 mV at ss_cold, so x2 now peaks at the 114 mV of the ideal loop at ss_cold and 5 % above it at tt. The overload runs with the drawn leaves of the final design were started in a scratch clone and lost with its machine before they ended; they were not run again (overload_recovery in signoff/pending).

At the three crossings of the crossings configuration (`signoff sim signoff/crossings.toml quantizer --corner ff_low_cold,ss_low_cold_bcs,ff_high_hot_wcs -j 3`, this checkout at commit 225ce7f), quantizer_threshold_error read 0.151 LSB at ff_low_cold (thresholds 5.9 % wide), 0.104 at ss_low_cold_bcs and 0.111 at ff_high_hot_wcs, with p2r margins of 5.83, 8.64 and 7.10 ns, and no bounce. Each run took about 34 CPU minutes with five to eleven simulations on the cores.

### Model over draws of the preamplified quantizer

The model bench of commit 225ce7f (`signoff sim signoff/dsm.toml model --corner C`, this checkout, the threshold bisection over +-40 mV in six runs), with every seed drawing the seven comparator offsets anew at the corner's sigma of the table above, read for seeds 1 to 8:

| Corner | offset sigma | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.72 mV | 70.70 | 70.93 | 71.86 | 71.75 | 72.59 | 72.00 | 71.62 | 70.98 | 70.70 dB |
| ss_cold | 9.51 mV | 71.60 | 71.13 | 72.01 | 72.25 | 72.71 | 71.60 | 72.11 | 71.17 | 71.13 dB |
| ss_hot | 9.49 mV | 71.33 | 70.80 | 70.71 | 71.72 | 71.96 | 71.53 | 71.08 | 70.61 | 70.61 dB |
| ff_hot | 10.04 mV | 70.50 | 70.39 | 70.51 | 70.63 | 72.16 | 70.96 | 71.11 | 70.11 | 70.11 dB |

At tt that bench ran past its 30-minute time-out with twelve to fourteen simulations on the eight cores, and the row of tt comes from the bench with the five-run bisection and the amplifier runs side by side (section below), which gives the same thresholds and gains by construction. model_sndr (68 dB) is met at every corner with 2.1 dB to spare at worst (ff_hot), and the stretch row (72 dB) is not. The nominal thresholds place the quantizer gain (ideal spacing over the least-squares spacing) at 1.0179 at tt, 1.0075 at ss_cold, 1.0199 at ss_hot and 0.9957 at ff_hot, the summer gains alpha_u read 0.2142 to 0.2311, and the outer thresholds lie up to 9.4 mV inside their ideal places (threshold7 at tt). The bench took 1083 to 1272 CPU seconds a corner with eight to ten simulations on the cores (printed as model_cpu_s), about 15 minutes of it in the bisection, against about 7.8 minutes a corner with the comparator before the preamplifier.

### Run time of the preamplified quantizer

Every bench that holds the seven comparators runs slower with the preamplified quantizer. One run of the bisection deck (ten clocks, ss_hot, three decks side by side with six other simulations on the cores, a scratch folder with `rusage all` added) took 194 s with the present leaves against 106 s with those of commit b410cb7, with the same 3820 accepted time points and 19,100 to 19,500 iterations but 3126 circuit equations against 2421. The kit's rppd is an r3_cmc device with five internal equations, so the ladder's 94 units and the comparators' 28 resistors bring 610 of them. KLU took the same run to 124 s with the same decisions and summer gains within 1e-6, but in the model bench at ff_hot it stopped with a time step too small at vdd at 0.393 us, so the bisection keeps the default solver. The 30 offset samples at tt and ss_cold took 191 and 199 s each on average with eight to ten simulations on the cores, against 133 s in the sign-off run of commit ecadbd0, and the model bench 18 to 21 CPU minutes a corner against about 7.8.

With those times the whole sign-off run would have reached about 130 minutes, so three benches were shortened, each by count or by a setting compared result by result:

| Bench | Before | After | Comparison |
|---|---|---|---|
| quantizer_thresholds (model bench and channel block runs) | six runs over +-40 mV around each ideal threshold | five runs over +-20 mV, the same 1.25 mV | Each run starts afresh from its operating point, so while every threshold lies within 20 mV of its place the five runs are the first and the last four of the six, on the same inputs, and give the same thresholds and gains; the nominal thresholds lie within 9.4 mV of their places at every corner (section above). |
| model bench, block runs | ota1_loop, ota2_loop, ota1_noise and the bisection one after another | the two loops side by side, then ota1_noise beside the bisection | The decks are the same and independent, so the figures are too. |
| quantizer_offset | ten steps over +-256 mV, reltol 1e-4, eleven clocks a sample | eight steps over +-64 mV, reltol 1e-3, nine clocks a sample; a trip point within a step of either end of the range fails the run | Eight steps over +-64 mV alone (scratch clone, `signoff sim signoff/dsm.toml quantizer_offset --corner C -j 3`) gave every one of the 60 offsets at tt and ss_cold to the printed 0.01 mV (9.72 and 9.51 mV sigma, as above). With reltol 1e-3 as well (another scratch clone), 45 samples at the four corners (13 at tt, 12 at ss_cold, 10 at ss_hot and 10 at ff_hot, the last two against the eight-step deck at reltol 1e-4) gave the same offsets but sample 8 at ss_cold (-5.75 to -6.25 mV) and sample 3 at ss_hot (3.25 to 2.75 mV), one search step each, and no run stopped; a sample took about 150 s against about 264 s with twelve to fourteen simulations on the cores. The samples that the sign-off run below adds are compared there. |

### Clean-clone sign-off run of commit 5046093

`bash .ci/run` on a clean clone of commit 5046093 (empty HOME, CI=true, nothing else on the machine but a sampler of our own that read the simulators' CPU times from /proc every 10 s from minute 38) started at 13:19:50. It cannot pass: the comparator configuration failed, and the quantizer bench stopped at ss_cold. What it printed, in the order it came:

- pytest: 100 passed and 1 expected failure in 29 s; the lock passed.
- Ladder configuration: PASS, ladder_tap_error 0.0005 % of a segment, DRC and LVS clean, and the planted ladder fault caught. Summer configuration: PASS, summer_gain 0.2136 at ff_hot at least, DRC and LVS of the three leaves clean.
- Comparator configuration: FAIL. Its comparator_delay at ss_cold, run at low priority beside the channel, had not finished when the default 30-minute time-out ended it; the same deck in the modulator's configuration at normal priority took 10.6 minutes and read 2.2016 ns. Its time-out is now 120 minutes, as the crossings configuration's is, which was not run again.
- comparator_offset (30 seeds, 1.08 V): sigma 2.412 mV at tt, 2.399 at ss_cold, 2.439 at ss_hot and 2.554 at ff_hot, against 10 mV. Its 120 samples took 50 to 142 s each (85 s on average, 157 minutes in all) from minute 0.6 to minute 43, against about 35 CPU minutes before.
- Amplifiers, schematic: ota1 gain 63.60 dB at least (ss_hot), phase margin 62.94 deg (ff_hot), hold-phase margin 51.55 deg (ff_hot), common-mode margin 70.81 deg (ss_cold); ota2 62.67 dB, 79.82, 56.48 and 77.25 deg at the same corners; ota1_noise 23.99 uV at ss_hot; clock_nonoverlap 1.644 ns at ff_hot.
- model_sndr: 70.70 dB at tt, 71.13 at ss_cold, 70.61 at ss_hot and 70.11 at ff_hot, each the figure of the scratch runs above to the printed digit, so the five-run bisection gave the thresholds of the six-run one at the three corners where both ran.
- Channel with the DWA in the loop: dc_error 0.0000 %FS at tt, ss_cold and ss_hot and 0.1116 at ff_hot, model_gap_pct the same, sel_late_moves 0 at every corner, power 424.26 uW at tt (327.13 at ss_cold, 363.25 at ss_hot, 525.87 at ff_hot). The four channels took 67 to 73 CPU minutes each and ended between minutes 81 and 85.
- quantizer: threshold_error_lsb 0.0562 at tt, 0.1666 at ss_hot and 0.1510 at ff_hot, p2r margins 7.73, 13.41 and 5.55 ns, the tt figure new and the others those of the scratch runs. Each run took about 34 CPU minutes. At ss_cold the run stopped with a time step too small at node vdd at 6.175 us, on the rising ramp, after about 11 CPU minutes, and signoff read a threshold error of 2.05 LSB from the truncated record. The scratch runs before the ladder's ends became 35 units had run through at ss_cold, so the note that the final drawing runs through at every corner was wrong (quantizer_threshold_error in signoff/pending).
- quantizer_offset, the deck of eight steps over +-64 mV at reltol 1e-3: sigma 9.732 mV at tt, 9.533 at ss_cold, 9.456 at ss_hot and 10.044 at ff_hot, against 12 mV. Against the same seeds at reltol 1e-4 (the ten-step deck at tt and ss_cold, all 30, and the eight-step deck at ss_hot and ff_hot, the first 10), 76 of 80 offsets are the same and four moved by one step of 0.5 mV (sample 18 at tt, 8 and 29 at ss_cold, 3 at ss_hot); the sigmas at reltol 1e-4 were 9.725, 9.515, 9.49 and 10.04 mV. No run stopped. The 120 samples ran from about minute 86 to minute 116.
- The spec stage ended after 6779 s (113 minutes) with 25 of its 27 items passed, the two others being the quantizer rows at ss_cold.
- Crossings configuration: its first two quantizer runs, at low priority beside the modulator's runs from minute 0, had about 13 CPU minutes each when their 120-minute time-out ended them at minute 120, and the third started then; the quantizer bench needs about 34 CPU minutes a crossing. Its figures are those of the scratch run of commit 225ce7f (section Preamplified quantizer).
- The faults stage began at minute 113, reran the model bench at two corners at a time for the Cs2 fault, and caught all three planted faults in 1883 s, the Cs2 fault included now that model_sndr passes without it. The modulator's configuration ended at minute 145 with SIGNOFF FAIL on the two quantizer rows at ss_cold, which were not on the open list of that commit. The crossings configuration's third run was still going then, so the run's own last line and exit code were not read.

The quantizer bench at ss_cold was then run with each of the two settings that had carried the earlier drawing past its stop, in scratch clones of commit 1ec4321 side by side (`signoff sim signoff/dsm.toml quantizer --corner ss_cold`, the deck edited). With the step capped at 0.25 ns instead of 1 ns it ran through in about 44 CPU minutes and read threshold_error_lsb 0.1666 and p2r_margin_ns 10.47 ns; with trtol = 1 it had run 42 CPU minutes without stopping when this note was written. Neither setting has been compared at the other corners and crossings, so the deck is unchanged.

## Threads and solver

### Two threads a run

signoff starts every ngspice run with OMP_NUM_THREADS=1, but ngspice sets its own OpenMP thread count for device evaluation from its num_threads variable, 2 unless set, so every run of every bench before this revision evaluated the kit's OSDI devices on two threads. One quantizer_offset sample (tt, seed 1, the run folder of the clean-clone run of commit 5046093, rerun directly in ngspice with `/usr/bin/time`) gave:

| Threads | Alone | Ten copies side by side on the eight cores |
|---|---|---|
| two (the default) | 63 to 77 s, 123 to 150 CPU s | 378 to 396 s each, 304 to 320 CPU s |
| one (`set num_threads=1` in the control section) | 116 s, 116 CPU s | 121 to 144 s each, 102 to 112 CPU s |

With more runs than cores the two threads of a run wait on each other at every device evaluation. How much of the whole sign-off run's time that cost was not measured apart from the other changes of this revision. All twenty copies read the same offset, 12.75 mV. One and two threads give other time points (the device loads are summed in another order), and here the same decisions and printed measures. Every deck now sets num_threads=1 at the top of its control section.

### Where a run spends its time

`rusage all` at the end of the same sample on one thread, beside about ten other runs:

| Solver | Analysis | Device evaluation | Factor | Solve | Equations | Accepted, rejected time points | Iterations |
|---|---|---|---|---|---|---|---|
| KLU (the deck's) | 120.0 s | 105.7 s | 5.4 s | 1.5 s | 3076 | 3624, 1128 | 17876 |
| default (sparse) | 209.9 s | 115.9 s | 76.4 s | 9.8 s | 3076 | 3630, 1136 | 17945 |

The default solver spends 14 times as long as KLU factoring the matrix. With KLU, device evaluation is 88 % of the run: about 600 PSP transistors, most of them the 74 devices of each drawn comparator (fingers and dummies drawn apart). With every rppd of the netlist replaced by an ideal resistor of its nominal value (timing only, two threads) the run took 63 s against 72 s, so the r3_cmc resistors cost about an eighth, less than the note in the section Run time of the preamplified quantizer supposed.

### KLU in the benches that hold the quantizer

KLU was tried in the quantizer bench, the threshold bisection, comparator_offset and the channel, in a scratch copy of this revision's decks (`signoff sim signoff/dsm.toml BENCH --corner C -j N --out ...`), against the sign-off run of commit 5046093 on the default solver and two threads:

- comparator_offset, one sample at tt: 23.7 CPU s against 70.0, the same offset (0.195 mV). At ss_cold, 30 samples: 28 of 30 the same to the printed digit, two moved by one search step of 0.078 mV (sample 4, -2.383 to -2.461 mV; sample 19, 1.133 to 1.055 mV). The bench takes KLU.
- quantizer bench, with its step capped at 0.25 ns as well (the cap that carried it through at ss_cold on the default solver): it ran through at the four corners and the three crossings (`signoff sim signoff/dsm.toml quantizer --corner tt,ss_cold,ss_hot,ff_hot -j 4` and `signoff sim signoff/crossings.toml quantizer --corner ff_low_cold,ss_low_cold_bcs,ff_high_hot_wcs -j 3`, side by side with up to eight other runs), in about 27 CPU minutes a corner (47 to 49 minutes of wall time each), with no bounce:

| Corner | threshold_error_lsb, 1 ns, default solver | 0.25 ns, KLU | p2r_margin_ns, 1 ns, default solver | 0.25 ns, KLU |
|---|---|---|---|---|
| tt | 0.0562 | 0.0562 | 7.73 | 7.65 |
| ss_cold | stops at 6.175 us (0.1666 with the 0.25 ns cap on the default solver) | 0.1666 | stops (10.47) | 10.48 |
| ss_hot | 0.1666 | 0.1666 | 13.41 | 13.34 |
| ff_hot | 0.1510 | 0.1510 | 5.55 | 5.59 |
| ff_low_cold | 0.151 | 0.1511 | 5.83 | 5.78 |
| ss_low_cold_bcs | 0.104 | 0.1039 | 8.64 | 8.64 |
| ff_high_hot_wcs | 0.111 | 0.1112 | 7.10 | 7.10 |

The 1 ns figures are those of the clean-clone run of commit 5046093 (tt, ss_hot, ff_hot) and of the scratch run of commit 225ce7f (the crossings), both on two threads. At tt, ss_hot and ff_hot each of the fourteen transitions lies at the same y as in the 1 ns run to the printed digit (the crossings' logs of that run were not kept, so there only the figures were compared), and the reset margins move by up to 0.08 ns. The bench takes the cap and KLU.
- channel: the scratch runs at tt and ss_hot were ended unfinished after about 50 CPU minutes to free the cores for the clean-clone run below, in which the four channels ran through with KLU and gave the figures of the default solver but one step of the mean level at tt (section below). The channel and overload decks take KLU.
- threshold bisection (the modulator bench's block runs): at tt and ss_hot it gave every threshold and summer gain of the default solver to the printed digit, but it stopped with a time step too small at vdd at ss_cold (1.019 us into its first run) and at ff_hot (0.393 us into a later run, where it had stopped before on two threads), so it keeps the default solver.

### Shorter searches

The three searches that run most often were cut by count, each at a resolution well inside its row. A sample whose trip point lies within a step of either end of its range now prints no value, so its row fails. Against the clean-clone run of commit 5046093, in a scratch copy of this revision (`signoff sim signoff/dsm.toml BENCH --corner tt --samples N`):

- comparator_offset: six steps over +-10 mV (0.31 mV, a 32nd of the 10 mV row) instead of ten over +-40 mV (0.078 mV). Each trial starts afresh from its operating point, so for a trip point inside +-10 mV the six trials are the first eight of the ten-step search less the two at 20 and 10 mV. The largest of the 120 offsets of that run was 5.74 mV. Samples 1 to 3 at tt read 0.156, 2.656 and -1.406 mV against 0.195, 2.773 and -1.289 mV, each inside its new step; with eight steps over +-10 mV they had read that run's offsets to the printed digit.
- quantizer_offset: six steps over +-32 mV (1 mV, a 12th of the 12 mV row) instead of eight over +-64 mV (0.5 mV), seven clocks a sample instead of nine. The largest of the 120 offsets of that run was 19.25 mV. The trials share one transient, so dropping the trial at 32 mV moves every later trial one clock earlier. Samples 1 and 2 at tt read 12.5 and -3.5 mV against 12.75 and -3.25 mV, each inside its new step; with seven steps over +-32 mV they had read that run's offsets. A failed trial or an unbracketed offset now prints no value, where before it printed an error line beside the value.
- quantizer_thresholds (the model bench and the channel's block runs): four runs over +-20 mV (2.5 mV, 0.022 LSB) instead of five (1.25 mV). Each run starts afresh, so the four are the first four of the five, and each threshold lies within 0.63 mV of theirs, with the same summer gains from the first run.

### Clean-clone sign-off run of commit 80713d2

`bash .ci/run` on a clean clone of commit 80713d2 (empty HOME, CI=true, nothing else on the machine but a sampler of our own that read the simulators' CPU times from /proc every 10 s, not committed) started at 19:38:03. Every figure that it printed passed; the run as a whole took longer than the landing check allows (end below).

- pytest: 100 passed and 1 expected failure; the lock passed.
- The modulator's spec stage passed all 27 of its items in 5290 s (88 minutes), the two quantizer rows at ss_cold among them.
- Channel with the DWA in the loop, with KLU and one thread: dc_error 0.1116 %FS at tt and ff_hot and 0.0000 at ss_cold and ss_hot, model_gap_pct the same, sel_late_moves 0 at every corner, power 424.21 uW at tt (327.14 at ss_cold, 363.26 at ss_hot, 525.87 at ff_hot). Against the run of commit 5046093 (default solver, two threads) the mean level at tt moved by one step over the 256 counted clocks (0.500000 to 0.501116), as it has between runs before (section Channel with the DWA); the other levels are the same, and the powers moved by 0.003 to 0.049 uW. The four channels took 60 to 69 CPU minutes each and ended between minutes 75 and 82.
- quantizer: threshold_error_lsb 0.0562 at tt, 0.1666 at ss_cold and ss_hot and 0.1510 at ff_hot, p2r margins 7.65, 10.48, 13.34 and 5.59 ns, the figures of the scratch runs above; 18.6 to 20.4 CPU minutes a corner.
- comparator_offset (six steps over +-10 mV, KLU): sigma 2.419 mV at tt, 2.433 at ss_cold, 2.452 at ss_hot and 2.550 at ff_hot (2.412, 2.399, 2.439 and 2.554 before); each of the 120 offsets lies within half a step (0.156 mV) of its value in the run of commit 5046093, the largest move 0.117 mV. The 120 samples took 25.6 CPU minutes, against 157 before.
- quantizer_offset (six steps over +-32 mV): sigma 9.758 mV at tt, 9.564 at ss_cold, 9.438 at ss_hot and 10.096 at ff_hot (9.732, 9.533, 9.456 and 10.044 before); each offset lies within 0.25 mV of its value before, the shift from the 0.5 mV grid to the 1 mV grid. The 120 samples took 138.8 CPU minutes.
- model_sndr, the bisection in four runs: 70.79 dB at tt, 71.30 at ss_cold, 70.32 at ss_hot and 70.01 at ff_hot (70.70, 71.13, 70.61 and 70.11 before), worst of eight seeds; the stretch row (72 dB) is missed. The model bench took 12 to 14 CPU minutes a corner, and the channel bench's block runs 16.4 CPU minutes a corner on average.
- Amplifiers, clock and DWA rows: the figures of the run of commit 5046093 to the printed digit (ota1 63.60 dB, 62.94, 51.55 and 70.81 deg; ota2 62.67 dB, 79.82, 56.48 and 77.25 deg; ota1_noise 23.99 uV; clock_nonoverlap 1.644 ns; the DWA flow's slacks 17.03 and 0.26 ns, path 2.97 ns).
- Comparator configuration: PASS, comparator_resolve_time 2.2006 ns, DRC and LVS clean, 3.7 CPU minutes for its resolve-time run at low priority. Ladder configuration: PASS, ladder_tap_error 0.00049 % of a segment, the planted ladder fault caught. Summer configuration: PASS, summer_gain 0.2136 to 0.2282.
- The faults stage caught all three planted faults of the modulator in 1745 s, running the Cs2 fault's model bench two corners at a time (tt and ss_cold, then ss_hot and ff_hot, about 14 CPU minutes each), and the modulator's configuration ended with SIGNOFF PASS at minute 118 (21:35:56).
- Crossings configuration: SIGNOFF PASS, quantizer_threshold_error 0.151 LSB at ff_low_cold, 0.104 at ss_low_cold_bcs and 0.111 at ff_high_hot_wcs, p2r margins 5.78, 8.64 and 7.10 ns, the figures of the scratch runs above. It ran at low priority with two jobs, so its first two runs took until minutes 102 and 103 and its third ran alone from minute 102 to minute 128, 25.5 minutes.
- The run ended at 21:46:04 with exit code 0 after 7681 s (128 minutes), the last line of each of the five configurations SIGNOFF PASS, then the open list.

The simulators used about 794 CPU minutes (sampled), of which the four channels 260, their block runs 66, quantizer_offset 139, the quantizer bench 79 and its crossings 73, the model bench 56, the Cs2 fault's model benches 61 and comparator_offset 26. The eight cores were busy through the spec stage; what pushed the run past 120 minutes was its end: the faults stage's two rounds of the model bench (29 minutes at two to four busy cores) and the crossings' third run. The leaf configurations now run with three jobs, so that the crossings' three runs share the idle cores together; that change was made after this run and has not been run in a whole run. The larger cut is in the comparator: 88 % of a quantizer run is device evaluation, and each drawn comparator holds 70 transistors against 33 on its schematic.

### Supply resistor of the quantizer decks (scratch trial after the run above)

The quantizer bench and the threshold bisection feed the supply through 1 ohm (`rdd vdds vdd 1`), and every stop of theirs reported trouble at node vdd. In scratch copies of commit 6075156 (`signoff sim signoff/dsm.toml BENCH --corner C -j 2 --out ...`, two to five runs on the cores):

- The quantizer bench with KLU and the 1 ns cap, the 1 ohm kept, stopped at ss_cold at 6.17546 us, the same instant as on the default solver and two threads, so the stop does not come from the solver or the threads.
- The bisection (model bench) with KLU and the supply driven directly ran through at ss_cold and ff_hot, the two corners where KLU had stopped it with the resistor, and gave every threshold of the clean-clone run above to the printed digit, alpha_u 0.231137 and 0.214197 against 0.231122 and 0.21418, and model_sndr 71.305 and 70.009 dB against 71.300 and 70.009. The model bench took 544 and 570 CPU seconds against 836 to 944 s in that run.

- The quantizer bench with KLU, the 1 ns cap and the supply driven directly ran through at ss_cold and ff_hot in 15 minutes each, with no bounce, every transition within 1 uV of the clean-clone run above, threshold_error_lsb 0.16658 and 0.15096 against 0.16659 and 0.15107, and p2r margins of 10.36 and 5.74 ns against 10.48 and 5.59.

The remaining corners were then run the same way, on a scratch clone of commit 1091ed9 with the supply driven directly in both decks, KLU in the bisection and the 1 ns cap in the quantizer bench (`signoff sim signoff/dsm.toml quantizer --corner tt,ss_hot -j 2`, `signoff sim signoff/crossings.toml quantizer --corner ff_low_cold,ss_low_cold_bcs,ff_high_hot_wcs -j 3`, and `signoff sim signoff/dsm.toml model --corner tt,ss_hot -j 2`, twelve to nineteen simulations sharing the eight cores):

- The quantizer bench ran through at tt, ss_hot, ff_low_cold, ss_low_cold_bcs and ff_high_hot_wcs with no bounce, and all 28 printed transitions of each run (ya and yb) equal those of the clean-clone run above to the printed digit. threshold_error_lsb is 0.056174 at tt, 0.16659 at ss_hot, 0.15107 at ff_low_cold, 0.10386 at ss_low_cold_bcs and 0.11116 at ff_high_hot_wcs (0.0562, 0.1666, 0.151, 0.104 and 0.111 there), and the p2r margins 7.74, 13.39, 5.80, 8.66 and 7.089 ns against 7.65, 13.34, 5.78, 8.64 and 7.10.
- The bisection ran through at tt and ss_hot and gave every threshold of the clean-clone run to the printed digit, alpha_u 0.223297 and 0.229705 against 0.223263 and 0.229697, and each of the eight seeds' SNDR to the printed digit (model_sndr 70.794 and 70.319 dB).

Both changes are in the decks since: the supply at the pins of both decks, KLU in the bisection, and the 1 ns cap in the quantizer bench.

### Fewer fingers in the drawn comparator

Device evaluation is 88 % of a quantizer run, and the extraction makes every drawn finger a transistor of its own: the comparator had 70 transistors against the 33 of its schematic: its 16u latch input devices in eight 2u fingers each, its 12u preamplifier devices in four 3u fingers and its latch devices in three. The drawing now gives each device as few fingers as its place needs: the latch devices one a half (6u), the preamplifier devices one a row (two 6u fingers each, so the quad stays cross-coupled with its centroids on the axis) and the latch input devices one a row (two 8u fingers each, mirrored about the axis as before). The rows grow taller and the core narrower, so the edge tap's Metal1 now runs up under the tail resistor, past its inner terminal, to reach its vss end without crossing the load's terminal. `signoff run signoff/comparator.toml --only drc,lvs,pex` on the working tree: DRC and LVS clean, 42 transistors and 4 rppd, 4236.4 um2 against 3425.7.

The extracted wiring is lighter on every internal node (fF to ground and other nets, summed over the capacitors of the extraction, before and after): ap and an 25.0 and 16.3, tail 19.8 and 9.8, dl and dr 17.6 and 11.7, sa 14.9 and 11.8, ta 15.9 and 14.3, sp and sn 10.9 and 5.5, tp and tn 10.1 and 6.7; on and op 11.2 and 12.2, ckq 5.6 and 7.3.

Time of one run, timing only, in scratch copies of the composed decks of the clean-clone run of commit 80713d2, each ngspice on one thread; the two runs of a row that were compared ran side by side:

| deck | 70 transistors | 42 transistors | every parallel finger merged (33) |
|---|---|---|---|
| quantizer_offset, sample 1 at tt | 90.7 CPU s (two runs on the cores) | 71.4 CPU s (twelve or more runs on the cores) | 58.2 CPU s (two runs on the cores) |
| channel at tt, 4.31 to 5.09 us (40 clocks of the deck) | 88 CPU s | 71 CPU s | not run to this point |

The merged netlist (the extracted netlist with each set of parallel fingers made one device, timing only) shows what one finger a device would give; it is no drawing. The channel's share is smaller than the offset deck's, because its amplifiers, DAC switches and clock generator stay as they were.

The figures that depend on the drawing, with the supply of the quantizer decks at the pins and the 1 ns cap (section Supply resistor of the quantizer decks), from `signoff sim signoff/dsm.toml quantizer_offset --corner tt,ss_cold,ss_hot,ff_hot --samples 30 -j 4` and `signoff sim signoff/dsm.toml quantizer --corner tt,ss_cold,ss_hot,ff_hot -j 4` on the working tree, extracted leaves:

- quantizer_input_offset, 30 seeds: sigma 9.78 mV at tt, 9.36 at ss_cold, 9.58 at ss_hot and 10.24 at ff_hot (9.76, 9.56, 9.44 and 10.10 with 70 transistors), offsets from -21.5 to 20.5 mV. These are the sigmas that the model bench draws.
- quantizer: threshold_error_lsb 0.1662 at tt, 0.1666 at ss_cold and ss_hot and 0.1035 at ff_hot (0.0562, 0.1666, 0.1666 and 0.1510 before), p2r margins 7.83, 10.64, 13.61 and 5.90 ns. The summer's tracking gain rose by 1.3 to 1.7 % at each corner (0.2296 against 0.2259 at tt) with the lighter summing node, which compresses the thresholds at tt and ss_cold and eases them at ff_hot.

One profile of the channel, timing only: the composed channel deck at tt of the clean-clone run below, cut to 24 clocks, with `rusage all` after the run, and the same deck with the cells of the clean-clone run of commit 80713d2 (70-transistor comparators), the two side by side and nothing else on the machine. They took 497 and 620 CPU seconds, with 13253 and 13044 accepted time points, 3477 and 3468 rejected ones and 65771 and 65298 Newton iterations, of which matrix loading (device evaluation) took 444 and 558 s and factoring 25 and 29 s. The channel is thus 20 % faster alone, and what it does is the same; its time is device evaluation at about four Newton iterations a time point, with a fifth of the time points rejected. In the whole run below the channels still took 61 to 66 CPU minutes each (60 to 69 in the run of commit 80713d2), with seven to eleven simulations on the eight cores; the CPU time of a run grows with the load on the machine, so the whole run's wall time is the measure.

### Clean-clone sign-off run of commit 8eb8cb5

`bash .ci/run` on a clean clone of commit 8eb8cb5 (empty HOME, CI=true, nothing else on the machine but the sampler of the run of commit 80713d2) started at 01:08:57 and ended at 02:39:48 with exit code 0 after 5451 s (91 minutes), the last line of each of the five configurations SIGNOFF PASS, then the open list.

- pytest: 100 passed and 1 expected failure; the lock passed.
- The modulator's spec stage passed all 27 of its items in 4520 s (75 minutes); the four channels ended near minute 75 and the last quantizer_offset sample at minute 74.5. The faults stage caught all three planted faults in 890 s (the Cs2 fault's model bench two corners at a time, 8.7 to 9.6 CPU minutes each), and the modulator's configuration ended at minute 91.
- Channel with the DWA in the loop: dc_error 0.0000 %FS at tt and 0.1116 at ss_cold, ss_hot and ff_hot (mean levels 0.500000 and 0.501116, one step over the 256 counted clocks, as between earlier runs), model_gap_pct the same, no bubbles, sel_late_moves 0 at every corner, power 426.09 uW at tt (328.96 at ss_cold, 365.00 at ss_hot, 528.13 at ff_hot). The channels took 60.8 to 65.5 CPU minutes and their block runs 9.6 to 10.2.
- comparator_offset: sigma 1.879 mV at tt, 1.851 at ss_cold, 1.898 at ss_hot and 2.172 at ff_hot (2.419, 2.433, 2.452 and 2.550 with 70 transistors), offsets from -4.22 to 5.47 mV; 20.9 CPU minutes for the 120 samples.
- comparator_resolve_time 2.2277 ns (2.2254 in the comparator configuration; 2.2016 and 2.2006 before).
- quantizer_offset: the sigmas of the run above to the printed digit, 9.780, 9.360, 9.581 and 10.244 mV; 109.1 CPU minutes for the 120 samples (138.8 before).
- quantizer: the figures of the run above (0.1662, 0.1666, 0.1666 and 0.1035 LSB; 7.825, 10.64, 13.61 and 5.90 ns), 13.6 to 15.5 CPU minutes a corner.
- model_sndr: 70.56 dB at tt, 71.47 at ss_cold, 70.44 at ss_hot and 69.57 at ff_hot, worst of eight seeds that draw the comparators at the sigmas above (seeds at ff_hot 69.57, 70.57, 70.81, 71.00, 72.12, 70.93, 71.12 and 70.87 dB); the stretch row (72 dB) is missed. 7.6 to 8.5 CPU minutes a corner.
- Amplifier, clock and DWA rows: the figures of the run of commit 80713d2 to the printed digit.
- Comparator configuration: PASS, 4236.4 um2. Ladder configuration: PASS, ladder_tap_error 0.00048 % of a segment, the planted ladder fault caught. Summer configuration: PASS, summer_gain 0.2247 at tt, 0.2298 at ss_cold, 0.2314 at ss_hot and 0.2171 at ff_hot (0.2136 to 0.2282 before), inside 0.2123 to 0.2345.
- Crossings configuration, three jobs at low priority: PASS at minute 83, quantizer_threshold_error 0.1036 LSB at ff_low_cold, 0.0564 at ss_low_cold_bcs and 0.1661 at ff_high_hot_wcs (0.151, 0.104 and 0.111 before), p2r margins 5.74, 7.98 and 7.25 ns; 14.4 to 15.2 CPU minutes each.

The simulators used about 660 CPU minutes (sampled every 10 s from /proc), of which the four channels 252, quantizer_offset 109, the quantizer bench 57 and its crossings 44, the channels' block runs 39, the Cs2 fault's model benches 37, the model bench 32 and comparator_offset 21. The eight cores were busy until the spec stage ended; the faults stage then ran with two to four busy cores for 15 minutes. The landing check of commit 1091ed9 ran that commit's spec stage in 5777 s against 5290 s here for commit 80713d2 (the same benches but one guard), 9 % slower; at that rate this run would take about 99 minutes there, inside its 120.

### Loop fit and overload with the fewer-finger comparator

The lighter summing node of the new drawing raised the summer's gain by 1.3 to 1.7 %, which moves the loop's quantizer gain, so the loop fit and the overload were run again with the drawn and extracted leaves (scratch clone of commit e17947b, whose design files are those of commit 8eb8cb5; `make overload_reference CORNER=C` and `signoff sim signoff/dsm.toml overload --corner C -j 1 --out ...`, the run of `make overload`, at tt and ss_cold, the four runs side by side on the eight cores):

| Corner | a1 (input, DAC) | a2 | k1 | k2 | summer alpha | quantizer gain | x1, x2 peak, tone alone |
|---|---|---|---|---|---|---|---|
| tt | 0.9988, 0.9983 | 1.9925 | 1.9986 | 0.5023 | 0.2250 | 1.0420 | 102.9, 121.08 mV |
| ss_cold | 0.9988, 0.9987 | 1.9871 | 2.0032 | 0.5058 | 0.2319 | 1.0286 | 115.49, 121.14 mV |

The fit's rms residual for a2 is 1.20 mV at tt and 13.08 mV at ss_cold (a1 0.013 and 0.027 mV, the summer 0.10 and 0.17 mV). The quantizer gain is now inside the 5 % allowed at both corners (1.0615 and 0.9589 with the earlier drawing), and x2 peaks 6 % above the 114 mV of the ideal loop at both.

Recovery from the overload, the same table as in the section Loop coefficients and overload:

| Netlist | Corner | Last clock outside +-150 mV | Peak x1, x2 after clock 16 | Recovery within 16 clocks |
|---|---|---|---|---|
| preamplified quantizer, comparator in fewer fingers | tt | 15 (recovery_clocks 16) | 111.5, 129.0 mV | met |
| preamplified quantizer, comparator in fewer fingers | ss_cold | 19 (recovery_clocks 20) | 124.09, 151.8 mV | not met |
