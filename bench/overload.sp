modulator channel, recovery from 1.25 times full scale
.include ../design/dsm_core.sp

.param period=156.25n
.param release=1.875u
.param overload_end='release + 64*period'

* SUPPLY AND RESET
vsup supsrc 0 pwl(0 0 1u {vdd})
rsup supsrc vdd 1
csup vdd 0 1n
vrst rstsrc 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 200p} 0)
rrst rstsrc rst 50

* CLOCK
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

* INPUT
* 0.5 V differential (1.25 times full scale) until overload_end, then a -6 dBFS tone at 20.7 kHz.
vstepp inpstep 0 pwl(0 0.25 {overload_end} 0.25 {overload_end + 1n} 0)
vtonep inpsrc inpstep sin(0.6 0.1 20.703k {overload_end})
rinp inpsrc inp 200
vstepn innstep 0 pwl(0 -0.25 {overload_end} -0.25 {overload_end + 1n} 0)
vtonen innsrc innstep sin(0.6 -0.1 20.703k {overload_end})
rinn innsrc inn 200

* CHANNEL
xdut vdd 0 inp inn vrefp vrefn vqrefp vqrefn vcm vcmx ibias clk rst
+ q0 q1 q2 q3 q4 q5 q6 q0 q1 q2 q3 q4 q5 q6 dsm_core

* Same solver settings as the channel bench, for the same reason.
.option method=gear reltol=1e-3 rshunt=1e12

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran {period/8} {overload_end + 64*period}

.control
run
let period = 156.25n
let recovered = 1.875u + 64*period + 16*period
let stop = recovered + 48*period
let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1 from=$&recovered to=$&stop
meas tran x2_peak max x2 from=$&recovered to=$&stop
let x1_peak_mv = 1000*x1_peak
let x2_peak_mv = 1000*x2_peak
echo "x1_peak_mv = $&x1_peak_mv"
echo "x2_peak_mv = $&x2_peak_mv"
.endc
.end
