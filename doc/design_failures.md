# Design failures

Each failure met while designing, with its cause and fix. Corners are those of the sign-off configuration. Every figure here is from the schematic, as the block stood at the time, unless the note names the extracted leaves: from the bench named in the note (or, for the amplifiers, ota1_loop and ota1_noise, for the clock generator, clock_gen, and for the quantizer, quantizer and comparator_delay) run by `signoff sim` at the corner given, or, for the channel notes, from copies of the modulator deck that signoff wrote, run directly in ngspice with the one change described.

## Switches

- **Mid-rail transmission gate at minimum length.** A TG of sg13_lv devices at L = 0.13 um reached 49 kohm between 0.35 and 0.85 V at ss_cold, against 8 kohm for the same widths at L = 0.5 um (bench switch_ron). The halo implant raises the short-channel threshold, so both devices are nearly off at mid-rail when cold. Every switch that passes mid-rail levels uses L = 0.5 um.

## Clock generator

- **Time step too small at ss_cold.** The run stopped at the first clock fall with an ideal supply on the pins. One ohm of supply routing in the bench cured it, and the channel benches carry the same resistor.
- **p1d delay out of range.** It ran 1.58 ns at ss_cold against 0.72 ns at ff_hot, because gate delays outweighed the RC and a minimum-length receiver switched slowly on the RC ramp. The p1 and p1d paths now have the same number of stages, the RC takes a larger share, and the receiver uses L = 0.3 um (0.91 and 0.57 ns).
- **Non-overlap after p2d too short at ff_hot.** Shortening the p2d RC left 0.90 ns from p2 falling to p1 rising. p1 now rises through a NAND with the delayed p1d edge (1.64 ns).
- **Slow edges at ss_cold.** The first drivers gave 330 to 420 ps edges on the delayed lines. Drivers were made about 1.5 times larger behind fanout-of-three pre-drivers (267 ps worst).
- **Slow p2r edge.** The end of the delay chain drove the output NAND directly (311 ps at tt). Two sharpening inverters were added.
- **p2r chain too slow.** With L = 1 um the chain gave 20 ns at ss_cold. It uses L = 0.5 um inverters loaded by MIM caps (13.2 ns).
- **Time step too small at the strobe end.** Once ckq ended two chain stages after p2r rose, the overload bench at ss_cold stopped at 1.04 us with a time step too small at vdd, where the squaring inverter after the slow chain edge turned the strobe off for the first time. Twice its width carried the run past that point, and the quantizer bench at ss_cold then stopped the same way at 0.95 us, where the same edge turned the strobe gate back on at the start of phase 1 with the gate at the bottom of the NAND stack. The strobe gate now sits next to the NAND output and p2_go at the bottom, so the slow edge never swings the floating node between them, and both benches run through.

## Quantizer

- **Summing node collapsed at the strobe.** sp and sn fell from 0.67 V to 0.2 V and the transitions came out of order. Once p1d opens, the plates of one side float together, so only about 30 fF of comparator gates held the node, not the 0.9 pF first assumed. The summer has 0.5 pF of MIM from sp and from sn to vss, which lowers its gain from about 0.25 to 0.168 and moves the ladder's end resistors from 9.5 to 13 core units.
- **Held value jumped about 20 % when p1d opened.** The bottom-plate switches inject signal-dependent charge onto floating plates. The switches were narrowed to 0.3 um and 0.6 um for each 125 fF unit and scaled with their capacitor, so every input sees the same gain, and the ladder ratio absorbs the rest.
- **Hysteresis of about 0.2 LSB from the latch reset.** The reset kick depended on the last decision, and p2r opens only about 0.7 ns after ckq falls, so the kick was frozen onto the summing node. PMOS equalizers across the branch and latch nodes, gated by ckq, remove it.
- **Hysteresis from the SR latch, and 1 mV not resolved at ss_cold.** The NAND latch loaded the two latch nodes differently depending on its stored state. Two inverters on each side now isolate it, the first switching near 0.4 V.
- **Slow ladder common-mode recovery.** A strobe kicks every tap the same way, and the taps recover through the end resistors into all seven tap caps in 35 to 40 ns, which left them about 15 mV high at the strobe while the strobe ended with p2. That was taken as harmless because each comparator subtracts a tap pair, but the comparator's thresholds move with the common-mode difference between its two pairs (next note). With the strobe ending inside the summer reset the taps sit 3 mV above 0.6 V at the strobe.
- **Thresholds set by a common-mode difference.** The slow ramp placed the thresholds within 0.11 LSB although the loaded summer gain (0.1495) is 19 % below what 15-unit ladder ends need (7/38). The comparators' reset charge, frozen onto the summing node about 1 ns before p2r opened, held the node 44 mV above the taps at tt, and that difference closed the thresholds up by about the same 19 %. It moved with corner, supply and the amplifiers' common mode, which set the loop's quantizer gain (1.04 to 1.16) and the three crossing misses. The strobe now ends inside the summer reset, the two common modes agree within 4.3 mV, and the thresholds open to 1.19 times their spacing at both tt and ss_cold, so the ladder ends are refitted to the loaded gain.

## Quantizer offset

These come from quantizer_offset, quantizer and comparator_delay on the schematic, run by `signoff sim` at the corner named.

- **Larger input devices raised the sensitivity.** At 8u/2u the input devices' gate capacitance steps up at the strobe and divides the held sum, so the offset at the summer input only fell from about 36 to 27 mV at tt.
- **Summing node kicked after p2r opened.** A trial comparator with a tail that is never switched off and 12u/2u inputs, on a summer of 94 fF units with no hold capacitors, reached 8.6 mV at tt. In the quantizer bench every threshold collapsed to y = 0 (3.0 LSB). At the end of a decision the large input devices sit in triode, and when ckq falls the reset pulls their drains up and their channel charge kicks sp and sn up by about 0.25 V about 1 ns before p2r opens. The trial was withdrawn.
- **The first offset deck missed that kick.** Each trial began in reset, so the reset kick of the channel was missing. The deck now strobes once before the measured cycle.
- **Sign check with an unequal tap pair.** Putting (t4, t3) on the device under test left t3 with three gates and t4 with one, and the search ran to the edge of its range. The sign check uses a series source instead.
- **Quantizer bench operating point at ss_cold.** It failed with a ramp span (ymax) of 0.4 V and converges with 0.45 V, which stays.
- **Quantizer gain of 1.107 in the loop.** With 13-unit ladder ends the slow ramp of the quantizer bench placed every threshold within 0.06 LSB, but the thresholds fitted from the channel's own decisions were spaced 0.90 LSB apart, and x2 swung to 153 mV against the planned 114 mV. The cause of the difference between the two benches is not found. The ends became 11 units, fitted in the loop (Records, section Loop coefficients and overload).
- **The second attempt did not hold on the mended timing.** Rebuilt on the schematic with the strobe ending inside the reset (a tail never switched off, 12u/2u and 10u/2u inputs, an 8u/1u latch, 94 fF units with no hold capacitors), it read 13.57 mV at tt over 30 seeds, not 8.6 mV, because its first figures came from a deck that began each trial in reset. Resized (24u/1u signal and 18u/2u threshold inputs, a 6u/1u latch, no branch-node reset devices, 125 fF units, 8-unit ladder ends) it reads 11.19 mV at tt and 8.06 mV at ss_cold on the schematic for 99 uW more, and it is not drawn yet (Records, section Quantizer redesign).
- **Comparator offset row missed after the ladder grew.** With 19-unit ladder ends, comparator_offset read 11.62 mV at ff_hot, 1.08 V, against 10 mV (7.68 mV before) in the clean-clone run of commit ab829a2. The 15-unit ladder alone gives 7.68 mV again, and every sample changed rather than shifting, which points to the kit's mismatch draws being dealt out again to a netlist with eight more resistors ahead of the comparator. This is not proven. Fix: none yet; the row is listed open, and the comparator of the offset attempts reads 1.43 mV on the schematic.
- **Less hold capacitance did not lower the offset enough, and spread the thresholds.** Third attempt at the quantizer offset, with the extracted comparator of the earlier drawing and the schematic summer at tt, 20 samples each: 0, 1 and 2 hold units a side gave 36.8, 39.1 and 38.3 mV, against 46.1 mV with the four units kept (present drawing). With no hold unit a slow ramp at tt placed the thresholds 1.58 times their ideal spacing, because more of each decided comparator's kick stays on the summing node. A latch of 4u/0.5u instead of 2u/0.2u gave 28.4 against 26.6 mV on 10 samples, no gain. The four hold units stayed until the preamplified quantizer, whose preamplifiers keep the kick off the summing node (Records, sections Quantizer offset and Preamplified quantizer).
- **Part-diode PMOS loads doubled the preamplifier's offset.** Each load of the differential-difference preamplifier carries the current of both pairs, so its mismatch counts about twice: the loads alone gave 3.52 mV at the comparator at ss_cold on (t1, t7), against 1.77 mV for the pairs, and the output time constant was 25 ns. The loads are rppd of the same kind as the tails, which needs no bias line.
- **Floating array lifted when p1d opened.** With no hold capacitors the 2:1 PMOS halves of the track switches lifted both plates of the floating array by 12 to 15 mV, which against resistor tails scales the thresholds by 3 to 5 %. A 4 fF MIM from p1d to each top plate cancels it.
- **Summer gain outside its window with two-unit ladder segments.** With 23-unit ends on two-unit segments, fitted on the schematic, the drawn leaves put ff_hot 0.4 % outside the summer_gain window. Segments of three units let the ends follow the gain in finer steps, and 35-unit ends centre the window (0.2136 to 0.2282 against 0.2234).

## Amplifiers and integrators

- **Bias cell singular.** The rppd body of the bias filter went to a ground net that the cell does not have. The body is tied to vdd.
- **DC gain short.** The gain was 57 to 60 dB because the NMOS output conductance stays high even at long L. The first-stage loads use L = 3 um and a small cross-coupled pair cancels about half of their conductance.
- **Phase margin 58.9 deg at ff_hot.** The nulling resistor was raised from 1.6 to 6.2 kohm (63.0 deg).
- **Integrators latched at a rail.** The p-side summing node of both integrators was wired to the non-inverting input, which closes a positive loop. The inputs were swapped.
- **DC point of the AC benches.** Gate leakage of about 0.3 nS on the OTA inputs pulled a node held only by 1 Tohm to 0.52 V. Every capacitive node now gets the DC level its switches enforce through a very large inductor, and the noiseless 1 Tohm ties to vcmx stay.
- **Transient fallback in the AC benches.** The CMFB clock pulses of the benches' clocked transient began with both phases low, so the switched-capacitor CMFB nodes floated at its operating point. The clocks now start in phase 2, and noiseless ties hold g1 and cmfb for the first 2 ns.
- **Operating points with a plain Newton start.** For one ss_cold mismatch sample, 16 of 21 small common-mode offsets fell back to a transient solve. The benches set `noopiter` (straight to gmin stepping) and reset before each operating point, and no run falls back any more.
- **Choke paths opened with 1e15 ohm.** The sources in those paths fell below the pivot tolerance. They are opened with 1 Tohm, and the input chokes got the series resistor they lacked, which had shorted the inputs to vcmx in the transient.
- **Common-mode loop operating point changed with the probe state.** Switching a resistor between 1e15 and 1e-3 ohm changed the DC circuit. The resistor is fixed, and the forcing goes through a capacitor switched between 1e-21 F and 1 F.
- **Operating point about 11 mV off the clocked levels.** The ideal switched-capacitor DC relations put the output common mode about 11 mV away from the clocked transient at tt. The offsets measured in the transient now enter the DC paths, and each bench prints op_deviation_mv.
- **Stale copies of the summer in the amplifier benches.** Their copies had wider switches and no hold capacitors, which understated ota1's hold-phase margin by about 3 deg at tt. The benches now instantiate the networks and the summer themselves.
- **Loop noise was not amplifier noise.** With the inputs closed in the loop, the gate leakage shot noise was integrated by Cint as 1/f^2 noise. ota1_noise measures the amplifier's input noise with its inputs AC-shorted to vcmx while the network loads the outputs. ngspice's own integrated total was also wrong here, so the bench integrates the spectrum itself.

## Channel

- **Channel transient too slow.** With the configuration's gear integration at reltol 1e-4, 3.5 us of the channel took 4.6 minutes, so the 300-clock run would take about an hour. The channel and overload benches use gear at reltol 1e-3, about twice as fast.
- **Channel slower with the extracted leaves, and a sign-off run past 120 minutes.** The channel run took 75 to 85 CPU minutes in a whole sign-off run with the drawn comparator, ladder and summer extracted, so signoff's 80-minute time-out ended four of six runs on shared cores, and the whole run took 7210 s and was ended at 120 minutes in the landing check. Cause, measured on 36 clocks at tt: the extraction costs 1.44 times, all in device evaluation, because each drawn comparator is 63 transistors (separate fingers of the common-centroid pairs and the latch, and four dummies) against 31; time points and iterations are the same, and the rest of the run time is eight simulations sharing the cores. Fix: the channel and overload time-out is 120 minutes, and the quantizer bench (reltol 1e-3, every transition unchanged at tt and ss_hot) and the quantizer offset search (10 steps) were shortened (Records, section Run time).
- **Time step too small at vdd.** Trapezoidal integration at reltol 1e-3 stopped at tt during the supply ramp and once mid-run. Gear at 1e-3 with the supply behind 1 ohm stopped at ss_cold during a 0.5 us ramp, and mid-run at ss_cold, ss_hot and ff_hot and in the overload bench at tt, each time at a rising clock edge (for example 16.88 us at ss_cold and 30.95 us at ff_hot in the first sign-off run), with or without 1 nF of decoupling at the pin. A 1 Tohm shunt on every node (rshunt) did not cure it. Cutting the channel down showed that the clock generator alone stops the same way during the ramp and runs through it once the supply pin is driven directly, but the whole channel driven directly still stopped at a rising clock edge at ss_cold (33.8 us, at rst) and ss_hot (30.9 us, at vrefp). Writing out every accepted time point of a stopped run at ss_hot showed that each stop followed gear stretching its step to the 19.5 ns print step in a quiet phase. Both channel decks now cap the step at 1 ns, and the channel ran through at every corner (Records, section Channel through every corner). Both decks also share one include for their sources, with 1 ohm and 1 nF at the supply pin.
- **Sign-off run past its time with the preamplified quantizer.** Every bench that holds the seven comparators ran 1.5 to 2.4 times longer (the bisection deck 194 s against 106 s for ten clocks, the quantizer bench about 34 CPU minutes a corner), which would have taken the whole run to about 130 minutes. Cause: the kit's rppd is an r3_cmc device with five internal equations, and the 94-unit ladder and the comparators' 28 resistors add 610 equations to the 2421 of the quantizer decks, with the same time points. KLU took a third off but stopped the bisection at ff_hot. Fix: the offset search covers +-64 mV in eight steps at reltol 1e-3 and the bisection +-20 mV in five runs, each compared result by result (Records, section Run time of the preamplified quantizer). That was not enough, and the cause was only in part the resistors: with one thread and KLU, device evaluation of the roughly 600 transistors takes 88 % of a quantizer run and the rppd about an eighth, and the default solver's factorisation took 76 of the 210 s of one offset sample, against 5 s with KLU (Records, section Threads and solver). With one thread a run and KLU the run still took 128 minutes. The rest was in the drawing: each drawn finger is a transistor of its own in the extraction, and the comparator had 70 against 33 on its schematic. Drawn with as few fingers as each device's place needs (42), with the quantizer decks' supply at the pins so that the bisection runs on KLU and the quantizer bench at a 1 ns cap, the whole clean-clone run took 91 minutes (Records, sections Fewer fingers in the drawn comparator and Clean-clone sign-off run of commit 8eb8cb5).
- **KLU stopped the threshold bisection.** With KLU the bisection deck stopped with a time step too small at vdd at ss_cold (1.019 us) and ff_hot (0.393 us), and the quantizer bench with KLU and a 1 ns cap at ss_cold at 6.17546 us, the instant of its stop on the default solver. Cause: not proven; every such stop names vdd, which these decks fed through 1 ohm, and with the supply driven directly both ran through. A 0.25 ns step cap carried the quantizer bench through in the meantime. Fix: both decks drive the supply at the pins, the bisection runs on KLU and the quantizer bench at the 1 ns cap; the bisection gave every threshold as before and the summer gains to the fourth digit at the four corners, and the quantizer bench every ramp transition within 1 uV at the four corners and the three crossings (Records, section Supply resistor of the quantizer decks).
- **Offset guard that could not fire.** The first six-step comparator_offset deck refused only an offset above 9.9 mV in size, but the midpoint of the last interval at either end of +-10 mV is 9.84 mV, so an unbracketed trip point would have passed as a value. Found on reading the change, before any sample came near the end. Fix: the deck refuses a final interval that touches either end; a scratch copy searching +-1 mV refused sample 2 at tt (2.66 mV), and signoff counted that run as failed, while samples 1 to 3 over +-10 mV read the offsets of the clean-clone run of commit 80713d2.
- **Low-priority configurations starved.** In the clean-clone run of commit 5046093 the comparator configuration's comparator_delay (about 10 CPU minutes now) and two of the crossings configuration's quantizer runs (about 34 CPU minutes each) ran at nice 10 beside the modulator's eight simulations and got about a tenth of a core, so their 30- and 120-minute time-outs ended them. Cause: the longer benches of the preamplified quantizer, not a figure. Fix, in part: the comparator bench's time-out is 120 minutes, and in the clean-clone run of commit 80713d2, with one thread a run, its resolve-time run finished. The crossings configuration then ran with two jobs, so its third quantizer run started only near the end of the modulator's spec stage and ended after the modulator's configuration. With three jobs and shorter quantizer runs it ended at minute 83 of the clean-clone run of commit 8eb8cb5, before the modulator's configuration.
- **Every ngspice run on two threads.** signoff sets OMP_NUM_THREADS=1, but ngspice sets its own OpenMP thread count for device evaluation (its num_threads variable, 2 unless set), so every run of every bench evaluated the kit's OSDI devices on two threads, where the project means to run each simulation on one. With eight to fourteen runs on the eight cores the two threads of a run wait on each other: ten copies of one quantizer_offset sample side by side took 378 to 396 s each and 304 to 320 CPU seconds, against 121 to 144 s and 102 to 112 CPU seconds with one thread, and one copy alone took 63 to 77 s on two threads and 116 s on one. Cause: the variable's default, not seen because each log shows one process. Fix: every deck sets num_threads=1 at the top of its control section (Records, section Threads and solver).

## Loop behaviour

- **Overload recovery slower than 16 clocks.** After 64 clocks at 1.25 times full scale at tt, x1 and x2, read at the end of each phase 1, swing by up to 290 mV for about 20 clocks, and with the -6 dBFS tone that follows they still reach 193 mV and 223 mV after clock 16 (make overload CORNER=tt). The criterion of recovery within 16 clocks is missed. That first run was on the schematic with the earlier summer; with the extracted leaves and 15-unit ladder ends it was still missed at tt and ss_cold (x2 203 and 213 mV after clock 16), through the quantizer gain of the next note. With the amplifiers' common mode mended it recovers at tt in 10 clocks and still misses at ss_cold (20 clocks, x2 170 mV after clock 16). With the preamplified quantizer drawn in fewer fingers it recovers at tt in 16 clocks and still misses at ss_cold (20 clocks, x2 151.8 mV after clock 16; Records, section Loop fit and overload with the fewer-finger comparator).

- **Ladder fitted to a common mode that the loop does not have.** The quantizer's thresholds placed within 0.15 LSB by the slow ramp became a quantizer gain of 1.112 in the loop at tt, and x2 peaked at 176 mV against 114 mV. The ramp holds x1 and x2 at 0.6 V, but in the loop the amplifiers' outputs sit at 0.653 and 0.669 V, which lifts the summing node's common mode from 0.656 to 0.678 V against ladder taps at 0.6 V, and the comparator's thresholds move with that common mode by about 10 % for 22 mV. The ramp with the loop's common modes compressed the thresholds by 10.3 % (Records, section Loop coefficients and overload; extracted leaves, scratch runs of the quantizer bench at tt). The same dependence on supply and temperature makes the ramp miss 0.25 LSB at three corner crossings (0.31 to 0.32 LSB; Records, section Corner crossings). Fix, in part: each amplifier's CMFB took vbp as the gate voltage that its half of the load needs, but the output driver did not carry the current of its design, so the outputs sat 25 to 79 mV above vcm over the corners. A replica of one finger of each output-stage device, with the CMFB device diode-connected, now gives that reference (cref), and the outputs sit 9 mV below to 33 mV above vcm. The loop's quantizer gain at tt fell from 1.112 to 1.0445 and the overload recovers at tt in 10 clocks, but x2 still peaks 21.8 % above plan and ss_cold still misses recovery (Records, section Loop coefficients and overload). The rest went once the strobe ended inside the summer reset: the two pairs then see common modes within 6 mV, and with 19-unit ends the loop's quantizer gain is 1.063 at tt and 1.003 at ss_cold (Records, section Quantizer redesign).

## Layout

The notes below come from the leaf configurations (`signoff run signoff/comparator.toml`, `ladder.toml` and `summer.toml`) on the drawn and extracted cells.

- **Supply strap across the resistor terminals.** The first drawing of the comparator in fewer fingers failed LVS: one rppd in the layout against four, and sa, ap and an merged into vss. Cause: the narrower core moved the edge tap inward, to x = 11.9 um, so its Metal1 column ran through the load resistor's outer terminal (ap) and its strap to the tail's vss end ran across the tail's inner terminal (sa). Before, the tap sat at 19.3 um, between the tail's two terminals. Fix: the tap is placed at least under the tail resistor, past its inner terminal, whatever the width of the core; DRC and LVS then passed (`signoff run signoff/comparator.toml --only drc,lvs,pex`, Records, section Fewer fingers in the drawn comparator).

- **Comparator that never decided, even at 10 mV.** The first drawing was one row with one track per net and every riser at one edge, so the wiring loaded the two sides unequally (14.8 fF from on to vdd against 5.6 fF from op). That alone is an offset above 10 mV. The comparator is now two mirror halves.
- **A single crossing of each pair left 0.3 fF of imbalance.** With one net of a pair on Metal3 and the other on Metal4, the extracted comparator missed -1 mV after +10 mV at ff_hot. Each pair now crosses the axis twice with the layers swapped, and the extracted pairs match within 0.05 fF.
- **Reordered tracks.** Separating on from op by reordering tracks put dl next to on and on next to sp, and the comparator missed at every corner. The order was restored.
- **Interleaved summer rows cost 6 % of gain.** Parallel sp and sn lines on TopMetal2 coupled 32 fF, and the gain fell from 0.180 to 0.169. The sp units now fill one half of the array and the sn units the other, which brings the coupling to 3.8 fF.
- **Output risers beside the input risers spread the thresholds.** The Metal3 risers at the axis stood in the order of their nets, which put qb beside sp (1.29 fF, against 0.23 fF from q) and q beside tp (1.47 fF), mirrored on the other side. Each comparator that has decided then kicks its output swing of 1.2 V onto the summing node against its decision, about 3 fC, while the comparator at its threshold is still deciding, so the outer thresholds moved outwards: 1.30 times their ideal spacing at tt, 0.78 to 0.94 LSB of error over the corners, and a quantizer gain of 0.773 in the loop. This was first taken for about 240 fF of extra load a side; the extracted wiring of the seven comparators adds only about 21 fF each. The risers now stand inputs first and outputs last, the couplings are 0.30 and 0.26 fF, and the thresholds stand 1.22 times apart with the 11-unit ladder ends, which became 15 units.
- **Compact comparator stopped the quantizer bench and the channel.** A compact drawing (917 um2, 45 transistors) made the quantizer bench stop with a time step too small at vdd near a strobe edge at its reltol of 1e-3, and the channel's overload deck stop at the start of a strobe at tt and ss_cold, with 1 nF at the supply, with wire loads on the strobe driver's inner nodes, with abstol 1e-10 and with trap integration. The quantizer bench ran through at 1e-4. Cause: not found; the compact comparator regenerates three times faster, and seven of them switch together. Fix: not landed. The drawing stays out until the channel runs through at every corner.
- **Kickback set the quantizer gain.** With the compact drawing the ramp needed 20-unit ladder ends while the summer's static gain asked for about 18, and with the present drawing the error has the other sign. The comparators that decide early kick the shared summing node in proportion to how many decided each way, which acts as a gain. Fix: a static preamplifier ahead of each latch keeps the kick off the summing node, and with the drawn leaves the summer's gain reads 0.2136 to 0.2282 over the corners against the 0.2234 that the ladder needs (summer configuration, Records, section Preamplified quantizer).
- **Reference routes shorted to the substrate with odd ladder ends.** With 9-unit ends the ladder failed DRC (M2.b) and LVS (vqrefp and vqrefn on the substrate), because the tap capacitors' vss straps then crossed the reference routes. The drawing now follows the string and tap nodes of the schematic and the references leave the row sideways; every end count from 9 to 20 drew clean.
- **Preamplified comparator with PMOS loads stopped the quantizer bench.** The first drawing of the preamplified comparator, with part-diode PMOS loads, stopped the quantizer bench at ss_cold with a time step too small at vdd at 6.815 us, where the strobe ends. A 0.25 ns step cap or trtol = 1 carried it through; a 0.5 ns cap, rshunt or 1 nF on the supply did not. The drawing with rppd loads ran through with 23-unit ladder ends, but with the 35-unit ends of the final ladder the bench stopped at ss_cold in the same way at 6.175 us (clean-clone run of commit 5046093). Fix: the bench caps its step at 0.25 ns. With that cap and KLU it runs through at the four corners and the three crossings, and gives every threshold error of the 1 ns runs to the printed digit, with reset margins within 0.08 ns (Records, section Threads and solver).
- **A PCell width without its unit.** A ptap1 given w='33.50' was drawn 33.5 m wide and hung the script. Every parameter now carries its unit.

## Model

- **Model SNDR below the row at tt.** The model with its parameters from the block runs at tt reads 66.8 dB for the worst of eight seeds, against 68 dB (model bench, extracted leaves, scratch run). Cause: the seven thresholds, bisected with one mismatch draw of the kit, carry offsets of -19 to +79 mV at the input, and those alone take the ideal loop to 68.9 dB; every other impairment together leaves 71.4 dB. Fix: none in this revision. The quantizer's offset (quantizer_input_offset, 45 to 64 mV sigma against our own 12 mV) is the subject of the quantizer redesign, and model_sndr is listed in signoff/pending until then.
- **Model SNDR met on one draw of the comparators.** With the 19-unit ladder ends model_sndr read 69.66 dB at worst, but the bench bisected the thresholds once with mismatch seed 11, so its eight seeds varied noise and DAC units around a single draw of the seven comparators, and that draw carried 15 to 20 % less offset than the 30-seed sigma. Drawing the offsets anew for every seed at the corner's quantizer_input_offset sigma gives 66.04 dB at ss_hot and misses at tt and ff_hot too (model bench of commit ad63d14, extracted leaves). Cause: the quantizer's offset at the input (44 to 58 mV sigma), as in the note above. Fix: the bench draws per seed, and the quantizer leaves were redesigned with a static preamplifier ahead of each latch, which brings the input offset to 9.5 to 10.0 mV sigma and the row to 70.1 dB at worst (ff_hot, model bench of commit 225ce7f; Records, section Model over draws of the preamplified quantizer).
- **A tone of exactly -6 dBFS missed the toolbox figure.** The ideal model read 74.39 dB for a tone of -6.00 dBFS against the 75.5 dB of pydsm's simulateDSM for a half-scale tone. The only difference is the amplitude, 0.2 % above half scale; why so small a step costs 1.1 dB was not traced. Fix: the model bench and the tests drive half scale (-6.02 dBFS), the record on which the toolbox figure was given.
