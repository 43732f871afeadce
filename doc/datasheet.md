# rawley-flash datasheet

rawley-flash is one channel of a baseband delta-sigma modulator for the I or Q path of a low-IF receiver on IHP SG13G2. It is a second-order feedforward switched-capacitor loop clocked at 6.4 MHz for a 100 kHz band (OSR 32), with a 3-bit flash quantizer. Full scale is +-0.4 V differential, and every block runs from one supply of 1.08 to 1.32 V between -40 and 85 C.

## Loop

Both integrators are delaying and integrate in phase 2. The quantizer decides at the end of phase 1 and its decision is fed back in the phase 2 that follows.

    x1[n+1] = x1[n] + a1 (u[n] - v[n])
    x2[n+1] = x2[n] + a2 x1[n]
    y[n]    = u[n] + k1 x1[n] + k2 x2[n],   v[n] = Q(y[n])

With a1 = 1, a2 = 2, k1 = 2 and k2 = 0.5 the noise transfer function is (1 - z^-1)^2 and the signal transfer function is 1. The input sampling array is also the feedback DAC, so input and DAC gains track. The output level is v = (2c - 7)/7 of full scale, where c is the number of comparators high.

We carried over the first loop of the 65 nm 2-1-1 feedforward cascade from "A 159 uW, Fourth Order, Feedforward, Multi-bit Sigma-Delta Modulator for 100 kHz Bandwidth Image Sensors in 65-nm CMOS Process" (Bashir, Rao Patri and Krishnaprasad, Sections 2.2 to 2.4). The changes and their reasons:

| Change | Reason |
|---|---|
| one second-order loop, later stages dropped | 68 dB in 100 kHz needs only the first loop with an 8-level quantizer |
| no OTA sharing, no double sampling | simpler timing, and each integrator keeps its own amplifier |
| two-stage Miller OTAs instead of three stages | sg13_lv devices have headroom for two stages at 1.2 V |
| coefficients rescaled (a1 = 1, a2 = 2, k1 = 2, k2 = 0.5) | the published values were set for a 1 V supply and a cascade |
| PMOS input pairs at a 0.3 V virtual ground | top-plate switches are then NMOS only and conduct at 1.08 V, ss, -40 C |
| mid-rail switches at L = 0.5 um | minimum-length transmission gates stop conducting near mid-rail when cold |

## Blocks

| Block | Contents |
|---|---|
| clock_gen | non-overlapping phases p1, p1d, p2, p2d with complements, comparator strobe ckq, late summer reset p2r from a delay chain, buffered reset |
| bias | diode-connected PMOS on the ibias pin, filtered by rppd and MIM, sets vbp for both amplifiers |
| ota1, ota2 | fully differential two-stage Miller OTA, PMOS input, switched-capacitor CMFB on each stage, the output one referenced to a replica of the output stage |
| dac_unit | one 286 fF unit of the merged input and DAC array, with its input switches, its vrefp and vrefn switches and its gating p2d AND sel[k] |
| integrator1_network | 7 dac_unit instances a side, Cint1 of 2 pF, top-plate switches and reset |
| integrator1 | integrator1_network and ota1 |
| integrator2_network | Cs2 of 0.5 pF and Cint2 of 0.25 pF a side, switches and reset |
| integrator2 | integrator2_network and ota2 |
| summer | capacitive summing network of 125 fF units (Cu 750 fF, C1 1.5 pF, C2 375 fF) with no hold capacitance, a 4 fF MIM from p1d to each top plate against the switches' injection, reset to vcm on p2r |
| ladder | 94 equal rppd units (2.6 kohm each) from vqrefp to vqrefn, end resistors of 35 units and core segments of 3, taps t1 to t7 with 0.2 pF MIM decoupling; about 1.6 uA |
| comparator | static differential-difference preamplifier (two equal 12u/1.5u NMOS pairs on rppd tails of about 80 kohm, sharing rppd loads of about 100 kohm) ahead of a StrongARM latch, equalized reset, NAND SR latch |
| quantizer | summer, ladder and seven comparators |
| dsm_core | one channel |
| dwa | data-weighted averaging of the seven DAC units in SystemVerilog (rtl/dwa.sv), between q and sel |
| model | real-number SystemVerilog model of the loop (model/dsm_model.sv), with its parameters from block runs at each corner |

The comparator's preamplifier subtracts the tap pair from the summer's output in two equal pairs on equal rppd tails and loads, so each threshold is a ratio of like devices at every corner, and its gain of 3.4 to 4.6 at balance (2.4 to 3.1 at the outer thresholds; schematic runs, Records, section Preamplified quantizer) divides the latch's offset. It keeps the latch's kickback off the summing node, so the summer needs no hold capacitance. Loaded by the seven extracted comparators, the ladder and its wire loads, the summer's gain is 0.2171 to 0.2314 over the corners (summer_gain, summer configuration, clean-clone run of commit 8eb8cb5). The ladder's end resistors are 35 core units and its core segments three, so the taps ask for a gain of 21/94 = 0.2234, near the middle of that span. The strobe ends inside the summer reset, so the charge that the comparators' reset leaves on the summing node drains to vcm before the node floats again.

The comparator, the ladder and the summer are drawn by one klayout.db script with the kit's PCells, and every bench that contains them simulates their layouts, extracted with capacitance. The comparator (4236.4 um2 in the clean-clone run of commit 8eb8cb5, 42 extracted transistors and 4 rppd) is two mirror halves whose axis crossings swap layers, so both sides carry the same wiring (5.4 and 5.6 fF on sp and sn in its extraction, Records, section Fewer fingers in the drawn comparator). Each device has as few fingers as its place needs, because the extraction makes every finger a transistor of its own: one a half for the latch, one a row for the pairs. The two preamplifier pairs form one cross-coupled quad with its centroids on the axis, the latch input pair shares the quad's rows, and the four rppd stand in one row above, the loads side by side across the axis with a tail outside each. The ladder is one row of equal rppd units following the string and tap nodes of the schematic, with two shorted dummies at each end and its references leaving the row sideways. The summer is built from its unit counts, with a dummy ring, the sp units in one half and the sn units in the other, each group's centroid at the centre of its half.

![Comparator layout](img/comparator.png)

![Ladder layout](img/ladder.png)

![Summer layout](img/summer.png)

## Ports of dsm_core

| Port | Dir | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32) | one supply for analog, clocks and latches |
| inp, inn | in | 0.6 V +- 0.2 V | differential full scale +-0.4 V |
| vrefp, vrefn | in | 0.8 V, 0.4 V | DAC references |
| vqrefp, vqrefn | in | 0.8 V, 0.4 V | ladder references, on their own pins so the ladder current does not shrink the DAC full scale |
| vcm | in | 0.6 V | input, summer and OTA output common mode |
| vcmx | in | 0.3 V | OTA input common mode (virtual ground) |
| ibias | in | 10 uA sunk | bias of both OTAs and their CMFB |
| clk | in | 6.4 MHz, 50 % | high is phase 1, low is phase 2 |
| rst | in | active high | shorts each integrator's outputs together and its inputs together |
| q[6:0] | out | CMOS | comparator decisions, valid from ckq + 10 ns to the next ckq |
| sel[6:0] | in | CMOS | DAC element selects; high connects unit k to vrefp on the p side |

The DWA logic drives sel from q. In the channel bench it runs through ngspice's d_cosim in Icarus, and each select reaches its DAC switch through a buffer of kit transistors sized like sg13g2_buf_1.

## Timing

| Event | After clk falls |
|---|---|
| p1 falls | first |
| p1d falls, bottom plates open | 0.57 to 0.91 ns after p1 |
| ckq rises, comparators strobe | 0.17 to 0.41 ns after p1d |
| p2, then p2d, rise | 2.3 to 3.7 ns after p1, then 0.85 to 1.35 ns |
| p2r rises, summer reset | 7.2 to 16.1 ns after ckq |
| ckq falls, comparators reset | 2.2 to 4.8 ns after p2r rises (ckq high for 9.4 to 20.9 ns) |
| p2r falls | with p2d, 57 to 69 ns after ckq falls |

These spans come from the clock_gen bench on the schematic of commit 2661ae7 (`signoff sim signoff/dsm.toml clock_gen --corner tt,ss_cold,ss_hot,ff_hot`), ff_hot giving the short ends and ss_cold or ss_hot the long ones. The strobe ends inside the summer reset, so the charge that the comparators' reset leaves on the summing node and the taps drains to vcm before the node floats again. The NAND latch of each comparator holds q from the decision until the next one.

The DWA pointer advances on the falling clock edge, which ends phase 1, while q still holds the last decision. sel then moves at that edge and again when the new decision settles, and holds from there until the next falling edge, after p2d has fallen. The stock flow times the q-to-sel path at 2.97 ns at the slow corner against 20 ns allowed, and the channel bench counts every select that moves between ckq + 20 ns and the fall of p2d (sel_late_moves, our own row, at most 0 at every corner).

## Data-weighted averaging

| Port | Dir | Notes |
|---|---|---|
| clk | in | the channel clock, high in phase 1 |
| rst | in | active high, asynchronous, clears the pointer |
| q[6:0] | in | comparator decisions |
| sel[6:0] | out | DAC unit selects |

Unit k is selected when it lies fewer than c places after the pointer, counted modulo 7, where c is the number of ones in q. The pointer then moves on by c. A bubble in q still counts as its number of ones. The flow (`make dwa_flow`) routes 184 cells of sg13g2_stdcell on a 112.6 um square with no violation.

## Real-number model

model/dsm_model.sv is the loop of the Loop section with the impairments that the transistor runs show. Each integrator leaks through its amplifier's finite gain and settles in the time its phase allows, from its loop crossover and its slew rate. The quantizer compares u + k1 x1 + k2 x2 against seven thresholds. The DAC units carry their capacitor errors and are chosen by the DWA RTL itself, or by q when sel is tied to it. kT/C noise at the corner's temperature and ota1's noise are seeded sequences, because the transistor runs are noiseless.

The model bench (`make bench BENCH=model`) finds the parameters at its corner from block runs on the sign-off netlist. ota1_loop and ota2_loop give gain, crossover and output common mode, and ota1_noise gives the amplifier noise. A bisection of all seven comparators through the summer on nominal devices, loaded by all seven comparators with x1 and x2 at the amplifiers' output common mode, gives the summer's three gains and the thresholds. The capacitor values are read from the netlist, and the unit mismatch comes from the kit's cap_cmim data. The bench then runs eight seeds and reports the worst SNDR. Each seed draws the seven comparator offsets anew, besides kT/C noise, ota1 noise and unit mismatch, so model_sndr is judged over eight draws of the comparators. The offsets are Gaussian with the sigma of quantizer_input_offset at the corner (9.78 mV at tt, 9.36 at ss_cold, 9.58 at ss_hot and 10.24 at ff_hot, 30 seeds each, extracted leaves, from a run of the comparator drawn in fewer fingers that the clean-clone run of commit 8eb8cb5 repeated to the printed digit; Records, section Fewer fingers in the drawn comparator), which the bench's command carries because a transistor bisection of every draw would take about an hour a corner. All seven are drawn at the middle comparator's sigma, although the outer ones read 6 to 11 % more on the schematic. The channel bench runs the same block runs with no offsets, as the channel has none, and the model on the channel's DC input, to report model_gap_pct.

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

## Loop coefficients and overload

The loop's path gains are fitted clock by clock from a channel run of a -6 dBFS tone (`make overload_reference`, scratch runs of the present design files). On the schematic a1, a2, k1 and k2 came within 1 % of plan. With the extracted leaves, the preamplified quantizer and the comparator drawn in fewer fingers the fit gives a quantizer gain of 1.0420 at tt and 1.0286 at ss_cold, inside the 5 % allowed, with a1, a2, k1 and k2 within 1.2 % of plan and x1 and x2 peaking at 102.9 and 121.1 mV at tt and 115.5 and 121.1 mV at ss_cold against the 114 mV of the ideal loop (Records, section Loop fit and overload with the fewer-finger comparator). With the earlier drawing, whose heavier summing node gave the summer 1.3 to 1.7 % less gain, it was 1.0615 at tt and 0.9589 at ss_cold.

The overload bench drives 1.25 times full scale for 64 clocks and then the tone, and reads x1 and x2 at the end of each phase 1. With the preamplified quantizer on the schematic, with 23-unit ladder ends on two-unit segments (`make overload`, scratch clone), x1 and x2 came back inside +-150 mV within 7 clocks at tt and at ss_cold. With the drawn and extracted leaves of the present design they came back within 16 clocks at tt (x1 and x2 at most 111.5 and 129.0 mV after clock 16) and within 20 at ss_cold, where x2 still reached 151.8 mV after clock 16, so recovery within 16 clocks is missed at ss_cold (overload_recovery in signoff/pending). The Records note has the tables, with the earlier netlists' runs.

## Plots

The plots are written by scripts/plot_datasheet.py from the records of named runs. The switch plot comes from the switch bench at ss_cold on the schematic of an earlier revision (`make bench BENCH=switch_ron CORNER=ss_cold`). The channel codes, the model spectrum and the offset distribution come from the clean-clone run of commit 8eb8cb5, extracted leaves. The layout pictures above are written by scripts/plot_layout.py from the GDS that `make layout` builds.

![Switch on-resistance at ss_cold](img/switch_ron.png)

The mid-rail transmission gate at L = 0.13 um peaks near 49 kohm at ss_cold, and at L = 0.5 um near 8 kohm, which is why every mid-rail switch uses L = 0.5 um.

![Channel output levels at tt](img/channel_codes.png)

The channel at tt with the DWA in the loop, for a DC input at half of full scale. Clock 32 is where the mean starts to be counted.

![Model output spectrum at ff_hot](img/model_spectrum.png)

The model's output for the half-scale tone at ff_hot, the worst corner, with the seed that gave the worst SNDR of the eight (69.57 dB, seed 1), whose seven comparator offsets are drawn at 10.24 mV sigma.

![Quantizer offset distribution](img/quantizer_offset.png)

The offset of the middle comparator referred to the summer input, 30 seeds at each corner. The grey band marks +-12 mV, the limit of our own row on the sigma.

## Corner crossings

Each block's shortest bench was also run once, outside CI, at five crossings that the sign-off corners do not cover: ff at 1.08 V and 85 C with bcs passives, ss at 1.32 V and -40 C with wcs passives, ff at 1.08 V and -40 C with bcs passives, ss at 1.08 V and -40 C with bcs passives, and ff at 1.32 V and 85 C with wcs passives. The benches were comparator_delay, clock_gen, ota1_loop and ota2_loop, on the schematic, from decks that signoff wrote with their model lines and supply edited. Every figure met its limit, and none of those crossings is worse than ff_hot for the differential phase margins or for the clock. The new worst cases are the common-mode phase margins with bcs passives under ss transistors (65.8 deg for ota1 and 76.7 deg for ota2) and ota1's hold-phase margin of 57.8 deg at ff, 1.08 V, 85 C. Those runs were of an earlier revision. With the present netlist and the extracted quantizer leaves, `make crossings` ran the quantizer bench and a nominal offset sample at the five crossings: the reset margin (5.41 ns worst) and the nominal offset (0.74 mV worst) are met everywhere, and with the strobe ending inside the summer reset and 19-unit ladder ends the threshold error of our own row is 0.111 to 0.166 LSB at all five, against 0.25 (0.31 to 0.32 LSB at three of them before). Those three are rows of our own in CI, in the crossings configuration. With the present design files and sel tied to q, before the DWA was in the loop, the channel met dc_error at ff, 1.08 V, 85 C (0.00 %FS, 329.5 uW) and at ss, 1.32 V, -40 C (0.00 %FS, 359.0 uW) (Records, section Corner crossings).

## Noise and power budgets

The budget below is recomputed at the worst corner for noise, ss_hot (85 C), in band (100 kHz), differential and referred to the input, against 0.02 V^2 for a -6 dBFS sine. ngspice has no periodic noise analysis and its devices are silent in transient, so the amplifier figures are estimates from .noise. The quantization and kT/C lines are calculated, and the folded wideband noise of ota1 is still the plan's estimate, because nothing here simulates folding.

| Source | Figure it rests on | V^2 | uV rms |
|---|---|---|---|
| quantization, (1 - z^-1)^2, 8 levels, OSR 32 | calculated for a quantizer gain of 1; the loop's 1.112 at tt (open) is not counted | 6.3e-10 | 25.1 |
| quantizer offsets | 9.49 mV sigma at the input (quantizer_offset, ss_hot, 30 seeds, extracted leaves, run of commit 225ce7f), widening the quantization error by 2/3 sigma^2 | 3.5e-11 | 5.9 |
| sampling kT/C | 4kT/(Cs OSR), Cs1 = 2 pF a side less 10 % at bcs | 3.4e-10 | 18.4 |
| ota1 wideband noise folded by sampling | plan estimate, not simulated | 1.5e-10 | 12.2 |
| ota1, 1 to 100 kHz | 15.7 uV (noise_band_uvrms of ota1_noise at ss_hot, schematic) | 2.5e-10 | 15.7 |
| DAC unit mismatch, with the DWA | model, 0.073 % units alone, mean of eight seeds at tt: 75.29 dB against 75.54 dB ideal | 3.3e-11 | 5.7 |
| total, with the DWA | | 1.43e-9 | 37.9 |
| DAC unit mismatch, sel tied to q (not used) | the same, 74.18 dB | 2.1e-10 | 14.3 |

That predicts 71.4 dB of SNR, 3.4 dB above the 68 dB row and 0.3 dB below the plan's 71.7 dB. The quantizer offset is no longer the largest loss: its line is about a twentieth of the quantization line, and of the sampling kT/C and ota1's noise together. The budget uses the rms offset, so a single unlucky draw of the seven offsets can land lower; the model bench draws them anew for each of its eight seeds and judges the worst (70.11 dB at ff_hot, model bench of commit 225ce7f; Records, section Model over draws of the preamplified quantizer). The specification's noise row integrates ota1 from 1 Hz (24.0 uV at ss_hot), which is stricter than the band that the SNDR sees.

With the DWA the unit mismatch costs 0.04 dB of the prediction, and with sel tied to q it would cost 0.3 dB. The real-number model was run with each impairment on alone at tt with the comparator before the preamplifier (Records, section Model): the worst of eight seeds read 76.2 dB for finite gain, 75.5 dB for settling, 74.3 dB for unit mismatch with the DWA (73.2 dB with sel tied to q), 72.5 dB for kT/C noise and 72.1 dB for ota1 noise, and with ideal thresholds all of them together left 71.4 dB. The breakdown was not run again with the present quantizer.

Power at 1.2 V, typical, 27 C is in the results above. It counts every bench source that feeds the core except the signal input, and not the DWA logic, whose output buffers run from their own supply in the channel bench. The flow's netlist of the DWA draws 24.8 uW at the typical corner with every q bit toggling in half the clocks (`make dwa_flow`), which the specification's power row does not include; with it the channel stays below 700 uW.

## Run time

The channel transient covers a 1 us supply ramp, reset until 1.875 us and 292 clocks, about 47.5 us, for about 700 MOSFETs, the extracted quantizer leaves and the DWA through d_cosim. It runs on one thread with KLU, its step capped at 1 ns and gear integration at reltol 1e-3. In the clean-clone run of commit 8eb8cb5 it took 61 to 66 CPU minutes a corner with the eight cores shared, and the channel bench's block runs for the model, about 10 CPU minutes, run beside it. The model bench takes about 8 CPU minutes a corner, most of it in the threshold bisection, and the quantizer bench 14 to 16. Device evaluation is most of every run: 89 % of 24 clocks of the channel at tt, which took 497 s alone against 620 s with the comparator drawn in 70 transistors (Records, section Fewer fingers in the drawn comparator). The whole sign-off run took 91 minutes in that run, of which the modulator's spec stage 75 and its faults stage 15. The Records note gives the time of each bench before and after each revision.
