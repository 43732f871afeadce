.param period=156.25n
.param release=1.875u

* SUPPLY AND RESET
* The supply rises in 1 us behind 1 ohm, with 1 nF of decoupling at the pin, because a 0.5 us
* ramp stopped ss_cold with a time step too small at vdd.
vsup supsrc 0 pwl(0 0 1u {vdd})
rsup supsrc vdd 1
csup vdd 0 1n
vrst rstsrc 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 200p} 0)
rrst rstsrc rst 50

* CLOCK
* Rising edges sit a sixteenth of a period after each multiple of the period, so the
* records linearized at period/8 hold a sample just before every rising edge.
vclk clksrc 0 pulse(0 {vdd} {period/16} 200p 200p {period/2 - 200p} {period})
rclk clksrc clk 50

* REFERENCES
vrefp refpsrc 0 0.8
rrefp refpsrc vrefp 50
vrefn refnsrc 0 0.4
rrefn refnsrc vrefn 50
vqrefp qrefpsrc 0 0.8
rqrefp qrefpsrc vqrefp 50
vqrefn qrefnsrc 0 0.4
rqrefn qrefnsrc vqrefn 50
vcm cmsrc 0 0.6
rcm cmsrc vcm 50
vcmx cmxsrc 0 0.3
rcmx cmxsrc vcmx 50
iib ibias 0 10u
