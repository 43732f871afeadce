Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through it by hand at the worst corners and reported only faults they could show. A second reading of the plan added cases D1 to D3, and a reading of the first channel added cases E1 to E8. Each case below is kept with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - At ss_cold the summing node was reset on p2d, a few ns after the strobe, while a comparator may take up to 10 ns to resolve. A comparator 2 mV above its threshold then saw the reset level and latched low, which moves every threshold outward.
     - blocks function at slow corners
     - The strobe follows the fall of p1d, and the summer is reset on a late phase p2r from a delay chain that tracks the comparator, at least 12 ns after the strobe at ss_cold. p2r falls with p2d, so it also absorbs the kickback of the latch reset.
     - rows quantizer_threshold_error and quantizer_reset_margin (bench quantizer, driven by clock_gen, every corner); bench clock_gen prints p2r after ckq; modulator at every corner
   * - R2
     - Ladder current through the 50 ohm source of shared DAC references shrank full scale by 0.3 % and moved the DC mean code by 0.31 %FS at tt.
     - blocks model agreement
     - The ladder has its own pins vqrefp and vqrefn and draws at most 5 uA.
     - dc_error at every corner; ladder current in the quantizer report
   * - R3
     - In phase 1 the feedback factor of each integrator nearly doubles with the same load, so amplifiers sized for 60 deg in phase 2 kept only 30 to 50 deg.
     - stability not shown
     - The loop benches also run the hold state with its own load, judged by the rows ota1_hold_phase_margin and ota2_hold_phase_margin.
     - ota1_loop and ota2_loop at every corner
   * - R4
     - The OTA inputs and the CMFB control node see only capacitors. A loop break from output to input put the PMOS pair at 0.6 V, where the bench gain collapses, and a plain 1 Tohm tie adds about 10 uV rms of noise.
     - false failures of the gain and noise rows
     - Noiseless 1 Tohm resistors tie the OTA inputs to vcmx and the CMFB node to its value after a short clocked transient at the same corner. Each bench prints the OTA input common mode.
     - ota1_loop, ota2_loop, ota1_noise (input_cm_v)
   * - R5
     - A mean taken over a short window after overload is biased by the clipped integrator state by up to 2.4 %FS even in an ideal loop.
     - test only
     - Recovery is judged by x1 and x2 returning inside +-150 mV within 16 clocks.
     - bench overload, a make target whose result is recorded in the datasheet
   * - R6
     - The noise budget left out comparator offsets, which at 10 mV sigma cost 2.7 dB of SQNR.
     - margin of model_sndr
     - The comparator is designed for 5 mV sigma while its row stays at 10 mV, and the model draws seven offsets from a fixed seed.
     - comparator_offset_sigma at every corner; model_sndr once the model is built
   * - D1
     - The planned model draws no DAC capacitor mismatch. With sel equal to q and 0.1 % unit error, the element error is only 60 dB below a -6 dBFS tone and partly in band, yet model_sndr would pass with the DAC logic working, broken or absent.
     - margin of model_sndr hidden
     - The model will draw the unit-capacitor errors from the kit's mismatch data with fixed seeds, apply them through sel from the DAC logic, report the worst seed, and carry the term in the noise budget.
     - model_sndr, not built yet (listed in signoff/pending)
   * - D2
     - The clock edge of the DAC pointer was not defined. Updating it on the rising clock edge, which also ends phase 2, can rotate sel while p2d still holds the DAC connected, so mismatch is no longer first-order shaped while the element count and dc_error stay right.
     - mismatch shaping lost, no row sees it
     - clk high is phase 1 and clk low is phase 2. The pointer must update on the falling clock edge, which ends phase 1, before ckq changes q, so sel changes only once per period and is stable from its settling until p2d falls. The channel bench will check that sel never moves in that interval.
     - DAC logic, not built yet (listed in signoff/pending)
   * - D3
     - Model agreement compared unsigned errors. A transistor mean of 0.504 and a model mean of 0.496 both print 0.4 %, so the gap reads 0 although the means differ by 0.8 %FS.
     - model_agreement passes falsely
     - The channel's post script prints the signed mean level (mean_level) beside the unsigned error, and model_gap_pct will be 100 times the difference of the signed means, tested with errors of opposite sign.
     - signed mean tested in tests/test_mean_code.py; model_gap_pct not built yet (listed in signoff/pending)
   * - E1
     - A sign-off run stopped the channel with a time step too small at node vdd, at a rising clock edge, at ss_cold, ss_hot and ff_hot, and at tt for two other DC inputs, so dc_error held for one input at one corner.
     - blocks dc_error
     - The channel and overload decks cap the step at 1 ns. Every stop followed a quiet phase in which gear had stretched its step to the 19.5 ns print step.
     - dc_error at every corner in CI; make dc_inputs at tt (vin -0.3, 0.05 and 0.3 V); Records, section Channel through every corner
   * - E2
     - The channel took 31 to 33 minutes on one thread and the quantizer bench 25 minutes a corner, against a CI aim of 30 minutes for everything.
     - CI time
     - The quantizer bench ramps over 50 clocks instead of 100 and the offset search takes 10 steps instead of 13. The channel cannot be shortened by count without leaving its 32 settling and 256 counted clocks, and its step cap adds about 10 %. With the extracted leaves the sign-off run grew to 7210 s, and the next landing check ended it at 120 minutes; the quantizer bench then moved to reltol 1e-3 (every transition on the same clock as 1e-4 at tt and ss_hot) and the quantizer offset search to 10 steps (0.5 mV). The extraction's cost was measured: 1.44 times, all in device evaluation of the comparator's drawn fingers and dummies, with the same time points. With each device drawn in as few fingers as its place needs (42 transistors against 70) and one thread a run, the whole run took 91 minutes.
     - Records, sections Run time, Sign-off run and Clean-clone sign-off run of commit 8eb8cb5
   * - E3
     - With the summer's gain at 0.168, the comparator's 5.7 mV offset is about 34 mV referred to the modulator input, and a behavioural loop with that offset predicts 66.5 dB for the worst of eight draws.
     - margin of model_sndr gone
     - Our own row quantizer_input_offset (at most 12 mV sigma, 30 seeds, every corner) measures it through the real summer and the middle comparator. It read 35.5 mV at tt on the schematic and 46.1 mV with the extracted leaves, and is not met after three attempts (larger input devices, a tail never switched off, less hold capacitance); the best, 36.8 mV with no hold capacitance, spread the thresholds and was not kept.
     - quantizer_input_offset, listed in signoff/pending; Records, section Quantizer offset
   * - E4
     - The overload bench read x1 and x2 of 193 and 223 mV after clock 16, against the 114 mV of the ideal loop.
     - loop coefficients not shown
     - The same tone without the overload gave 118.6 and 152.8 mV at tt. Path gains fitted clock by clock from that run put a1, a2, k1 and k2 within 1 % of plan and the quantizer gain at 1.107. The ladder ends went from 13 to 11 units, which gave 0.986 and 100.6 and 118.9 mV on the schematic. With the quantizer leaves extracted the quantizer gain fell to 0.773 and x2 peaked at 177 mV, mostly through a coupling from each comparator's output to its input riser, which was redrawn; the ends were then refitted to the slow ramp (15 units). The ramp and the loop fit still disagree by about 10 % (quantizer gain 1.112 in the loop with the 15-unit ends, x2 176 mV). The cause is the common mode: the amplifiers' outputs sat 53 and 69 mV above vcm in the loop, the ramp holds them at vcm, and the comparator's thresholds move with the summing node's common mode; the ramp at the loop's common modes compresses them by 10.3 %. Each amplifier's CMFB now takes its reference from a replica of its output stage, which brought the loop's quantizer gain to 1.0445 (x1 and x2 114.2 and 138.8 mV) and recovery at tt to 10 clocks; ss_cold still misses recovery (20 clocks), and x2 is still 21.8 % above plan. With the present design the fit gives 1.042 at tt and 1.029 at ss_cold, and ss_cold still recovers in 20 clocks (overload_recovery in signoff/pending).
     - make overload_reference and make overload at tt and ss_cold; Records, section Loop coefficients and overload
   * - E5
     - The amplifier benches carried their own copies of the integrator networks and of the summer, so a change of the array, the summer or a switch left them stale (the copied summer understated ota1's hold margin by about 3 deg).
     - rows judged on a stale load
     - Each integrator is an amplifier and a network subcircuit, the DAC array is one unit subcircuit instantiated seven times a side, and the benches instantiate the networks and the real summer. The channel decks share one include for their sources.
     - ota1_loop, ota2_loop, ota1_noise at every corner; flattened device lists of the old and new integrators compared by netgen
   * - E6
     - The cross-coupled pair that raises both amplifiers' gain had never been run with mismatch.
     - possible latch-up of an amplifier
     - 30 fixed-seed samples at ss_cold and ff_hot. No sample latched and every sample met every row, the closest being ota1's phase margin of 62.78 deg at ff_hot.
     - make ota_mismatch; Records, section Amplifier cross pair under mismatch
   * - E7
     - The quantizer, offset and channel benches had not been run at the corner crossings.
     - corners not closed
     - The quantizer bench and one nominal offset sample at five crossings, and the channel at two, are a make target (make crossings), recorded for the present netlist. The quantizer's threshold error is missed at three crossings (0.31 to 0.32 LSB, the thresholds following the supply), and the channel met dc_error at ff, 1.08 V, 85 C and, with the 120-minute time-out, at ss, 1.32 V, -40 C (crossings_quantizer_threshold in signoff/pending).
     - make crossings; Records, section Corner crossings
   * - E8
     - The operating points of the AC and noise benches converged only through ngspice's transient fallback, so the gain, margins and noise rested on a point that might float.
     - rows 3 and 4 on an unsure point
     - The benches reach their operating points by gmin stepping from a reset, with DC paths that carry the offsets of the clocked transient, and print op_deviation_mv, the worst distance from the clocked levels at the amplifier inputs, outputs and CMFB nodes (at most 6.5 mV nominal, at ff_hot).
     - ota1_loop, ota2_loop, ota1_noise at every corner

The reviewers estimated the single-thread run time of the 300-clock channel transient at 8 to 40 minutes against a plan of 15. The measured figures are kept in the Records note.

Review of the drawn flash
-------------------------

One reader went through the landed netlists, benches, records and layout pictures after the flash was drawn, looking for faults between the parts. Cases F1 to F4 are entered with what they predicted and what the quantizer redesign found. F1 to F4 are mended.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - F1
     - ckq falls with p2, and p2r opens with p2d about 1 ns later, while the summer's top-plate reset needs about 12 ns at ss_cold. Most of the comparators' reset charge then stays on sp and sn. This predicts the summing node's common mode of 0.656 V at tt with x1 and x2 at vcm, part of the loop's quantizer gain, the overload miss at ss_cold and the crossing misses, and the collapse of the second offset attempt in the quantizer bench.
     - moves the loop's quantizer gain
     - The strobe now ends two delay-chain stages after p2r rises, 57 to 69 ns before p2r opens, and the NAND latch holds q. The summing node at the strobe fell from 0.6625 to 0.6074 V at tt, and the loop's quantizer gain became 0.856 at tt and 0.8645 at ss_cold, 1 % apart instead of 11 %, before the ladder ends were refitted (Records, section Quantizer redesign). The offset barely moved (50.2 mV at tt), so the collapse of the second offset attempt had this cause but the offset itself does not.
     - quantizer bench with the summing node's common mode, make overload_reference and make overload at tt and ss_cold, quantizer_input_offset
   * - F2
     - Each strobe kicks every ladder tap, which is still about 15 mV high when y is sampled, by a different amount at bcs and wcs. The thresholds move about 10 % for 22 mV of common-mode difference between the two pairs, so a common kick of the ladder does not cancel. The sign-off corners pair wcs with 1.08 V and bcs with 1.32 V, where the effects partly cancel, and the crossings that miss are those where they add.
     - quantizer gain spread of about 13 % inside the ranges
     - Mended by F1 alone: with the strobe ending inside the reset, taps and summing node agree within 2.4 to 6.0 mV at the five crossings and 4.3 mV at tt, and the threshold spread varies by 4.4 % over the crossings instead of 11 %. The three crossings that missed are rows of our own in CI (Records, section Quantizer redesign).
     - make crossings; crossing rows once mended
   * - F3
     - The summer configuration's summer_gain row judges the summer with no comparators and no wire loads (0.177), while the loop sees 0.149 and the quantizer bench 0.146 to 0.152, so its window passes whatever the comparators' input capacitance.
     - row that cannot fail on its cause
     - summer_gain instantiates the quantizer with its extracted comparators, ladder and wire loads (0.1469 to 0.1521 over the corners), and its window is centred on the gain the ladder's ends need, 7/46 for 19-unit ends.
     - summer configuration; model bench
   * - F4
     - quantizer_offset tracks for 35 ns where the channel tracks for 75 ns, so taps and summing node hold another share of their kicks at the strobe than in the loop.
     - offset figure from the wrong operating point
     - The deck now runs a sample's ten trials as ten clocks of one transient clocked by clock_gen, with the generator placed after the measured devices. On the same draws at tt no sample moved by more than 4 mV from the PWL deck, and 30 seeds read 46.4 mV against 47.8 mV. The 193 mV moves of an earlier clock_gen deck came from its netlist order, which dealt the kit's mismatch draws out again, not from the generator's waveforms (Records, section Quantizer redesign). The deck costs 2.4 times the CPU time.
     - quantizer_input_offset
   * - F5
     - The noise budget had no line for DAC unit mismatch. With sel tied to q the 0.073 % mismatch of the 286 fF units is not shaped.
     - margin of model_sndr
     - The DWA now runs in the channel through d_cosim and in the model, and the datasheet's budget has the line with and without it, beside the model's figure with each impairment alone.
     - model_sndr; tests/test_model.py; datasheet, section Noise and power budgets

Review of the first quantizer redesign
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - G1
     - model_sndr stood on one comparator draw (seed 11); drawn anew per seed, the worst of eight read 66.04 dB at ss_hot.
     - main row not shown met
     - Per-seed draws; preamplified comparators cut the input offset to 10 mV.
     - model_sndr
