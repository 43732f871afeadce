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
| ota1, ota2 | fully differential two-stage Miller OTA, PMOS input, switched-capacitor CMFB on each stage |
| integrator1 | 7 unit caps of 286 fF a side (merged input and DAC), Cint1 of 2 pF, DAC gating p2d AND sel[k], ota1 |
| integrator2 | Cs2 of 0.5 pF and Cint2 of 0.25 pF a side, ota2 |
| summer | capacitive summing network of 125 fF units (Cu 250 fF, C1 500 fF, C2 125 fF) with 0.5 pF of hold capacitance a side, reset to vcm on p2r |
| ladder | 34 equal rppd units (2.6 kohm each) from vqrefp to vqrefn, end resistors of 13 units, taps t1 to t7 with 0.2 pF MIM decoupling |
| comparator | StrongARM latch with a signal pair and a threshold pair in each branch, equalized reset, NAND SR latch |
| quantizer | summer, ladder and seven comparators |
| dsm_core | one channel |

The summing node holds its sample on 0.5 pF of MIM a side because, once the bottom plates open, the plates of one side float together and only the comparator gates would hold it. The summer's gain is then 0.168 (alpha_track of the quantizer bench at every corner) rather than the 0.26 first planned, and the ladder's end resistors are 13 core units instead of 9.5. The comparators subtract tap pairs, so a common kick of the ladder cancels.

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

Until the data-weighted averaging logic is in the loop, sel[k] is tied to q[k].

## Timing

| Event | After clk falls |
|---|---|
| p1 falls | first |
| p1d falls, bottom plates open | 0.57 to 0.91 ns after p1 |
| ckq rises, comparators strobe | 0.16 to 0.39 ns after p1d |
| p2, then p2d, rise | 2.3 to 3.6 ns after p1, then 0.85 to 1.35 ns |
| p2r rises, summer reset | 7.3 to 16.3 ns after ckq |
| ckq falls | with p2 |
| p2r falls | with p2d |

These spans come from the clock_gen bench on the schematic (`make bench BENCH=clock_gen CORNER=...` at each of the four corners), ff_hot giving the short ends and ss_cold or ss_hot the long ones. The data-weighted averaging pointer, once built, must advance on the falling clock edge, which ends phase 1, so that sel changes once a period and holds from its settling until p2d falls.

## Results

Every value comes from one run of `signoff run signoff/dsm.toml` in a clean clone, as CI runs it (2026-12-23), on the schematic with the kit's devices and estimated wire loads, at the worst of the corners tt, ss_cold, ss_hot and ff_hot that the row names. Rows marked open are listed in signoff/pending with their reason.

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

## Overload

The overload bench drives 1.25 times full scale for 64 clocks and then a -6 dBFS tone at 20.7 kHz, and reads x1 and x2 at the end of each phase 1, where the summer samples them. At tt on the schematic (`make overload CORNER=tt`) they swing up to 290 mV for about 20 clocks after the overload, and with the tone they still reach 193 mV (x1) and 223 mV (x2) after clock 16, the last excursion beyond +-150 mV at clock 62. Recovery inside +-150 mV within 16 clocks is therefore not shown, and the item stays open. The other corners were not run.

## Plots

The plots are written by scripts/plot_datasheet.py from the records of two runs on the schematic: the switch bench at ss_cold (`make bench BENCH=switch_ron CORNER=ss_cold`) and the channel at tt in the sign-off run of the results above.

![Switch on-resistance at ss_cold](img/switch_ron.png)

The mid-rail transmission gate at L = 0.13 um peaks near 49 kohm at ss_cold, and at L = 0.5 um near 8 kohm, which is why every mid-rail switch uses L = 0.5 um.

![Channel output levels at tt](img/channel_codes.png)

## Corner crossings

Each block's shortest bench was also run once, outside CI, at five crossings that the sign-off corners do not cover: ff at 1.08 V and 85 C with bcs passives, ss at 1.32 V and -40 C with wcs passives, ff at 1.08 V and -40 C with bcs passives, ss at 1.08 V and -40 C with bcs passives, and ff at 1.32 V and 85 C with wcs passives. The benches were comparator_delay, clock_gen, ota1_loop and ota2_loop, on the schematic, from decks that signoff wrote with their model lines and supply edited. Every figure met its limit, and none of those crossings is worse than ff_hot for the differential phase margins or for the clock. The new worst cases are the common-mode phase margins with bcs passives under ss transistors (65.8 deg for ota1 and 76.7 deg for ota2) and ota1's hold-phase margin of 57.8 deg at ff, 1.08 V, 85 C. The quantizer, offset and channel benches were not run at the crossings.

## Noise and power budgets

The noise budget of the plan assumed 10 uV rms of ota1 noise from 1 to 100 kHz. The first cut reaches 19 to 24 uV rms (ota1_noise in the sign-off run above, a .noise estimate on the schematic), inside the 30 uV limit, which costs about 1.5 dB of the predicted 71.7 dB SNR. ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise.

Comparator offset sigma is 4.5 to 5.7 mV over 30 seeds at the summing node (sign-off run above), near the 5 mV design target. Because the summer's gain is 0.168, that is about 0.22 LSB referred to y.

## Run time

The channel transient covers a 1 us supply ramp, reset until 1.875 us and 292 clocks, about 47.5 us, for about 600 MOSFETs. At tt it took 31 minutes on one thread when run alone (`signoff sim signoff/dsm.toml modulator --corner tt`, an earlier version of the bench with a 0.5 us ramp) and 33 minutes inside the sign-off run of the results above, beside other benches. That is twice the 15 minutes planned. The configuration's gear integration at reltol 1e-4 would take about an hour, so the bench sets gear at reltol 1e-3. Trapezoidal integration was faster again but stopped with a time step too small. The other ways tried to shorten it were a shorter ramp and reset, which saved about a minute. The quantizer bench with the clock generator takes about 25 minutes at each corner.
