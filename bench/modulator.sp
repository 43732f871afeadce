modulator channel, DC at half of full scale, from a supply ramp
.include ../design/dsm_core.sp
.include channel_sources.inc

.param vin=0.2
.csparam vin={vin}

* INPUT
vinp inpsrc 0 {0.6 + vin/2}
rinp inpsrc inp 200
vinn innsrc 0 {0.6 - vin/2}
rinn innsrc inn 200

* CHANNEL
* Until the DAC logic is in the loop the element selects are the thermometer decisions.
xdut vdd 0 inp inn vrefp vrefn vqrefp vqrefn vcm vcmx ibias clk rst
+ q0 q1 q2 q3 q4 q5 q6 q0 q1 q2 q3 q4 q5 q6 dsm_core

* Gear at reltol 1e-3 runs this transient about twice as fast as the configuration's 1e-4.
* A 1 Tohm shunt on every node helps it through the supply ramp. Trapezoidal integration
* stopped there with a time step too small at vdd.
.option method=gear reltol=1e-3 rshunt=1e12

.save v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(supsrc) v(clksrc) v(rstsrc)
+ i(vsup) i(vclk) i(vrst) i(vrefp) i(vrefn) i(vqrefp) i(vqrefn) i(vcm) i(vcmx)

* The step is capped at 1 ns. Without the cap, gear stretched its step to 7 to 20 ns late in
* each quiet phase, and at some rising clock edges the first step after that never converged,
* down to 1e-20 s (time step too small at vdd, 15.32 us into ss_hot, 16.88 us into ss_cold).
* The record runs of the corner crossings may set tmax lower, since ss, 1.32 V, -40 C stopped at
* 3.996 us with the 1 ns cap; the sign-off corners keep 1 ns.
.param tmax=1n
.tran {period/8} {release + 292*period} 0 {tmax}

.control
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

* DECISIONS BEFORE EACH RISING CLOCK EDGE
linearize v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(clk) v(rst) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
