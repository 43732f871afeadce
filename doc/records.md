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

The cap is an accuracy setting, so we compared every decision of the whole tt run with and without it, on the previous design. Both runs gave 291 decisions after reset with no bubble and a mean level of exactly 0.5000 over the counted 256 clocks. The first 21 decisions agree, and after that the two sequences drift apart in phase (151 of 291 decisions differ), as two runs of a noise-shaping loop do after any small change of a held state. The mean, which the row judges, did not move. Without the cap the run took 26.5 min on the same loaded machine, so the cap costs about 10 %.
