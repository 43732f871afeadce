# Design failures

Each failure met while designing, with its cause and fix. Corners are those of the sign-off configuration.

## Switches

- **Mid-rail transmission gate at minimum length.** A TG of sg13_lv devices at L = 0.13 um reached 49 kohm between 0.35 and 0.85 V at ss_cold, against 8 kohm for the same widths at L = 0.5 um (bench switch_ron). The halo implant raises the short-channel threshold, so both devices are nearly off at mid-rail when cold. Every switch that passes mid-rail levels uses L = 0.5 um.

## Clock generator

- **Time step too small at ss_cold.** The run stopped at the first clock fall with an ideal supply on the pins. One ohm of supply routing in the bench cured it, and the channel benches carry the same resistor.
- **p1d delay out of range.** It ran 1.58 ns at ss_cold against 0.72 ns at ff_hot, because gate delays outweighed the RC and a minimum-length receiver switched slowly on the RC ramp. The p1 and p1d paths now have the same number of stages, the RC takes a larger share, and the receiver uses L = 0.3 um (0.91 and 0.57 ns).
- **Non-overlap after p2d too short at ff_hot.** Shortening the p2d RC left 0.90 ns from p2 falling to p1 rising. p1 now rises through a NAND with the delayed p1d edge (1.64 ns).
- **Slow edges at ss_cold.** The first drivers gave 330 to 420 ps edges on the delayed lines. Drivers were made about 1.5 times larger behind fanout-of-three pre-drivers (267 ps worst).
- **Slow p2r edge.** The end of the delay chain drove the output NAND directly (311 ps at tt). Two sharpening inverters were added.
- **p2r chain too slow.** With L = 1 um the chain gave 20 ns at ss_cold. It uses L = 0.5 um inverters loaded by MIM caps (13.2 ns).

## Amplifiers and integrators

- **Bias cell singular.** The rppd body of the bias filter went to a ground net that the cell does not have. The body is tied to vdd.
- **DC gain short.** The gain was 57 to 60 dB because the NMOS output conductance stays high even at long L. The first-stage loads use L = 3 um and a small cross-coupled pair cancels about half of their conductance.
- **Phase margin 58.9 deg at ff_hot.** The nulling resistor was raised from 1.6 to 6.2 kohm (63.0 deg).
- **Integrators latched at a rail.** The p-side summing node of both integrators was wired to the non-inverting input, which closes a positive loop. The inputs were swapped.
- **DC point of the AC benches.** Gate leakage of about 0.3 nS on the OTA inputs pulled a node held only by 1 Tohm to 0.52 V. Every capacitive node now gets the DC level its switches enforce through a very large inductor, and the noiseless 1 Tohm ties to vcmx stay.
- **Loop noise was not amplifier noise.** With the inputs closed in the loop, the gate leakage shot noise was integrated by Cint as 1/f^2 noise. ota1_noise measures the amplifier's input noise with its inputs AC-shorted to vcmx while the network loads the outputs. ngspice's own integrated total was also wrong here, so the bench integrates the spectrum itself.
