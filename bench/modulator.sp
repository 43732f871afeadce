modulator channel, DC at half of full scale, from a supply ramp
.include ../design/dsm_core.sp
.include channel_sources.inc
.include dwa_cosim.inc

* The compiled DWA is named here, not in dwa_cosim.inc, because scripts/spice_deck.py replaces
* $ROOT in the deck's own lines only.
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dwa_cosim.vvp"] delay=0.5n

.param vin=0.2
.csparam vin={vin}
.csparam logic_threshold={vdd/2}

* INPUT
vinp inpsrc 0 {0.6 + vin/2}
rinp inpsrc inp 200
vinn innsrc 0 {0.6 - vin/2}
rinn innsrc inn 200

* CHANNEL
xdut vdd 0 inp inn vrefp vrefn vqrefp vqrefn vcm vcmx ibias clk rst
+ q0 q1 q2 q3 q4 q5 q6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dsm_core

* Gear at reltol 1e-3 runs this transient about twice as fast as the configuration's 1e-4.
* A 1 Tohm shunt on every node helps it through the supply ramp. Trapezoidal integration
* stopped there with a time step too small at vdd.
* KLU factors the matrix in a fourteenth of the time of the default solver (Records, section
* Threads and solver).
.option klu method=gear reltol=1e-3 rshunt=1e12

.save v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(supsrc) v(clksrc) v(rstsrc)
+ i(vsup) i(vclk) i(vrst) i(vrefp) i(vrefn) i(vqrefp) i(vqrefn) i(vcm) i(vcmx)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(xdut.ckq) v(xdut.p2d)

* The step is capped at 1 ns. Without the cap, gear stretched its step to 7 to 20 ns late in
* each quiet phase, and at some rising clock edges the first step after that never converged,
* down to 1e-20 s (time step too small at vdd, 15.32 us into ss_hot, 16.88 us into ss_cold).
* The record runs of the corner crossings may set tmax lower, since ss, 1.32 V, -40 C stopped at
* 3.996 us with the 1 ns cap; the sign-off corners keep 1 ns.
.param tmax=1n
.tran {period/8} {release + 292*period} 0 {tmax}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
* XSPICE lowers trtol from 7 to 1 when the deck holds any A device, which took 84 % more time
* points on the first 36 clocks. xtrtol keeps the channel at the default it was tuned with.
set xtrtol=7
run

* POWER OVER THE COUNTED CLOCKS
let period = 156.25n
let settle_start = 1.875u + 0.1*period + 32*period
let count_end = settle_start + 256*period
let p_vsup = -v(supsrc)*i(vsup)
let p_vclk = -v(clksrc)*i(vclk)
let p_vrst = -v(rstsrc)*i(vrst)
let p_vrefp = -0.8*i(vrefp)
let p_vrefn = -0.4*i(vrefn)
let p_vqrefp = -0.8*i(vqrefp)
let p_vqrefn = -0.4*i(vqrefn)
let p_vcm = -0.6*i(vcm)
let p_vcmx = -0.3*i(vcmx)
meas tran avg_vsup avg p_vsup from=$&settle_start to=$&count_end
meas tran avg_vclk avg p_vclk from=$&settle_start to=$&count_end
meas tran avg_vrst avg p_vrst from=$&settle_start to=$&count_end
meas tran avg_vrefp avg p_vrefp from=$&settle_start to=$&count_end
meas tran avg_vrefn avg p_vrefn from=$&settle_start to=$&count_end
meas tran avg_vqrefp avg p_vqrefp from=$&settle_start to=$&count_end
meas tran avg_vqrefn avg p_vqrefn from=$&settle_start to=$&count_end
meas tran avg_vcm avg p_vcm from=$&settle_start to=$&count_end
meas tran avg_vcmx avg p_vcmx from=$&settle_start to=$&count_end
echo "$&vin" > dc_input.txt
echo "vsup $&avg_vsup" > supply.txt
echo "vclk $&avg_vclk" >> supply.txt
echo "vrst $&avg_vrst" >> supply.txt
echo "vrefp $&avg_vrefp" >> supply.txt
echo "vrefn $&avg_vrefn" >> supply.txt
echo "vqrefp $&avg_vqrefp" >> supply.txt
echo "vqrefn $&avg_vqrefn" >> supply.txt
echo "vcm $&avg_vcm" >> supply.txt
echo "vcmx $&avg_vcmx" >> supply.txt

* LATE SELECT MOVES
* A select that moves after ckq + 20 ns and before p2d falls switches its unit while integrator 1
* settles. Each ckq rise is searched from the previous fall of p2d, so no measure runs past the end.
let last = length(time) - 1
let moves = 0*time[1,last]
foreach unit 0 1 2 3 4 5 6
  let high = v(sel$unit) gt logic_threshold
  let moves = moves + abs(high[1,last] - high[0,last-1])
end
let move_time = time[1,last]
let run_end = time[last]
let p2d_fall = 1.875u
let sel_late_moves = 0
while p2d_fall + period lt run_end
  meas tran ckq_rise when v(xdut.ckq)=$&logic_threshold rise=1 td=$&p2d_fall > /dev/null
  meas tran p2d_fall when v(xdut.p2d)=$&logic_threshold fall=1 td=$&ckq_rise > /dev/null
  let late = (move_time gt ckq_rise + 20n) * (move_time lt p2d_fall)
  let sel_late_moves = sel_late_moves + length(moves)*mean(moves*late)
end
echo "sel_late_moves = $&sel_late_moves"

* DECISIONS BEFORE EACH RISING CLOCK EDGE
linearize v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
