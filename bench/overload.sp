modulator channel, recovery from 1.25 times full scale
.include ../design/dsm_core.sp
.include channel_sources.inc

.param overload_end='release + 64*period'
.param overload_v=0.25

* INPUT
* 0.5 V differential (1.25 times full scale) until overload_end, then a -6 dBFS tone at 20.7 kHz.
* With overload_v=0 the same tone follows 64 clocks of zero input, as the reference run.
vstepp inpstep 0 pwl(0 {overload_v} {overload_end} {overload_v} {overload_end + 1n} 0)
vtonep inpsrc inpstep sin(0.6 0.1 20.703k {overload_end})
rinp inpsrc inp 200
vstepn innstep 0 pwl(0 {-overload_v} {overload_end} {-overload_v} {overload_end + 1n} 0)
vtonen innsrc innstep sin(0.6 -0.1 20.703k {overload_end})
rinn innsrc inn 200

* CHANNEL
xdut vdd 0 inp inn vrefp vrefn vqrefp vqrefn vcm vcmx ibias clk rst
+ q0 q1 q2 q3 q4 q5 q6 q0 q1 q2 q3 q4 q5 q6 dsm_core

* Same solver settings and step cap as the channel bench, for the same reasons.
* KLU factors the matrix in a fourteenth of the time of the default solver (Records, section
* Threads and solver).
.option klu method=gear reltol=1e-3 rshunt=1e12

.save v(clk) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xquant.sp) v(xdut.xquant.sn)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
* The print step of period/32 puts record samples 5 ns either side of each clock edge.
.tran {period/32} {overload_end + 64*period} 0 1n

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
run

* STATES AT THE END OF EACH PHASE 1
* x1 and x2 are read where the summer samples them, half a period after each clock period starts,
* because the integrator outputs move through phase 2 while they settle.
let period = 156.25n
let start = 1.875u + 64*period
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let last_outside = -1
let x1_peak = 0
let x2_peak = 0
let clock = 0
while clock < 64
  let when = start + clock*period + period/2
  meas tran x1_now find x1 at=$&when
  meas tran x2_now find x2 at=$&when
  if abs(x1_now) > 0.15 | abs(x2_now) > 0.15
    let last_outside = clock
  end
  if clock >= 16 & abs(x1_now) > x1_peak
    let x1_peak = abs(x1_now)
  end
  if clock >= 16 & abs(x2_now) > x2_peak
    let x2_peak = abs(x2_now)
  end
  let clock = clock + 1
end
let recovery_clocks = last_outside + 1
let x1_peak_mv = 1000*x1_peak
let x2_peak_mv = 1000*x2_peak
echo "recovery_clocks = $&recovery_clocks"
echo "x1_peak_mv = $&x1_peak_mv"
echo "x2_peak_mv = $&x2_peak_mv"
linearize v(clk) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xquant.sp) v(xdut.xquant.sn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
set wr_vecnames
set wr_singlescale
wrdata states.txt v(clk) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xquant.sp) v(xdut.xquant.sn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
