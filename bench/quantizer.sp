quantizer thresholds and reset margin, slow ramp of y through the summer
.include ../design/quantizer.sp
.include ../design/clock_gen.sp

.param period=156.25n
.param nwarm=2
.param nramp=50
.param ymax=0.45
.param x1d=0.015 x2d=-0.03
.param yoff={2*x1d+0.5*x2d}
.param tstart={nwarm*period}
.param ttop={tstart+nramp*period}
.param tstop={ttop+nramp*period+period}

* SUPPLY AND REFERENCES
* The supply is driven at the pins. Behind 1 ohm, the run stopped at ss_cold with a time step
* too small at vdd unless the step was capped at 0.25 ns (Records, section Supply resistor of
* the quantizer decks).
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 50
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50

* CLOCK PHASES
* The clock generator makes every phase, loaded as in the channel where the quantizer does not load it.
.include clock_phases.inc

* SIGNAL
* u ramps so that y = u + 2 x1 + 0.5 x2 runs from -ymax to +ymax and back, with x1 and x2 held off zero.
vup ua 0 pwl(0 {0.6+(-ymax-yoff)/2} {tstart} {0.6+(-ymax-yoff)/2} {ttop} {0.6+(ymax-yoff)/2} {tstop} {0.6+(-ymax-yoff)/2-(ymax/nramp)})
rdp ua up 200
vun ub 0 pwl(0 {0.6-(-ymax-yoff)/2} {tstart} {0.6-(-ymax-yoff)/2} {ttop} {0.6-(ymax-yoff)/2} {tstop} {0.6-(-ymax-yoff)/2+(ymax/nramp)})
rdn ub un 200
vx1p x1a 0 {0.6+x1d/2}
rx1p x1a x1p 200
vx1n x1b 0 {0.6-x1d/2}
rx1n x1b x1n 200
vx2p x2a 0 {0.6+x2d/2}
rx2p x2a x2p 200
vx2n x2b 0 {0.6-x2d/2}
rx2n x2b x2n 200

* DEVICE UNDER TEST
xq vdd 0 up un x1p x1n x2p x2n vcm vqrefp vqrefn p1d p1db p2r p2rb ckq q0 q1 q2 q3 q4 q5 q6 quantizer

* NEXT STAGE
.subckt qload vdd a
cw a 0 10f
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends qload
xl0 vdd q0 qload
xl1 vdd q1 qload
xl2 vdd q2 qload
xl3 vdd q3 qload
xl4 vdd q4 qload
xl5 vdd q5 qload
xl6 vdd q6 qload

* reltol 1e-3, against the configuration's 1e-4, halves the run time. At tt and ss_hot it placed
* every one of the fourteen transitions on the same clock and at the same y (within 1 uV) as 1e-4,
* and moved the p2r margins by up to 0.17 ns (Records, section Run time).
* KLU factors the matrix in a fourteenth of the default solver's time (Records, section Threads
* and solver). The step is capped at 1 ns.
.option klu reltol=1e-3
.tran 1n {tstop} 0 1n
.csparam period={period} tstart={tstart} ttop={ttop} nramp={nramp} ymax={ymax}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(ckq) v(p2r) v(p1d) v(vdd) v(ua) v(ub) v(x1a) v(x1b) v(x2a) v(x2b) v(xq.sp) v(xq.sn) v(xq.t1) v(xq.t4) v(xq.t7)
run

* SAMPLE INSTANTS
* Cycle n samples y when p1d falls at ts0 + n period, and its decision shows at q before the next sample.
let half = 0.5*v(vdd)[0]
let y = v(ua)-v(ub)+2*(v(x1a)-v(x1b))+0.5*(v(x2a)-v(x2b))
let dsum = v(xq.sp)-v(xq.sn)
let lsb = 0.8/7
meas tran ts0 when v(p1d)=$&half fall=1

* TRANSITIONS
* Up ramp: the first rise of q[k] after the ramp starts; down ramp: the first fall after the top.
* A transition is placed halfway between the last sample on one side and the first on the other.
let errmax = 0
let marginmin = 1
let bounces = 0
let gainsum = 0
foreach k 0 1 2 3 4 5 6
  let ideal = ( 2 * $k - 6 )/7*0.4
  meas tran tcr when v(q$k)=$&half rise=1 from=$&tstart
  meas tran tcf when v(q$k)=$&half fall=1 from=$&ttop
  meas tran tfirstfall when v(q$k)=$&half fall=1 from=$&tstart
  if tfirstfall < ttop
    let bounces = bounces + 1
  end
  foreach dir r f
    let tc = tc$dir
    let n = floor((tc-ts0)/period)
    let ta = ts0+n*period
    let tb = ta-period
    meas tran ya find y at=$&ta
    meas tran yb find y at=$&tb
    let place = 0.5*(ya+yb)
    let err = abs(place-ideal)/lsb
    if err > errmax
      let errmax = err
    end
    if abs(ideal) > 1m
      let gainsum = gainsum + place/ideal
    end
    meas tran tp2r when v(p2r)=$&half rise=1 from=$&ta
    let margin = tp2r-tc
    if margin < marginmin
      let marginmin = margin
    end
    echo "comparator $k $dir: transition at y = $&place V, ideal $&ideal V, p2r margin $&margin s"
  end
end

* SUMMER GAIN
* alpha is the held differential over y on the last sample of the up ramp, just before the strobe.
let nlast = floor((ttop-ts0)/period)
let tlast = ts0+nlast*period
let ttrack = tlast-0.6e-9
let thold = tlast+0.25e-9
meas tran ylast find y at=$&tlast
meas tran dtrack find dsum at=$&ttrack
meas tran dhold find dsum at=$&thold
* COMMON MODES AT THE STROBE
* Read 50 ps before ckq crosses half the supply on that sample, before the strobe's own kick.
meas tran tstrobe when v(ckq)=$&half rise=1 from=$&tlast
let tcm = tstrobe-50e-12
let sum_cm_t = 0.5*(v(xq.sp)+v(xq.sn))
let tap_cm_t = 0.5*(v(xq.t1)+v(xq.t7))
meas tran sum_cm find sum_cm_t at=$&tcm
meas tran tap_cm find tap_cm_t at=$&tcm
meas tran tap_mid find v(xq.t4) at=$&tcm
let sum_cm_v = sum_cm
let tap_cm_v = tap_cm
let tap_mid_v = tap_mid
let cm_difference_mv = 1000*(sum_cm-tap_cm)

let alpha_track = dtrack/ylast
let alpha_hold = dhold/ylast
let gain_error_pct = 100*(gainsum/12-1)
let threshold_error_lsb = errmax
let p2r_margin_ns = marginmin*1e9
echo "alpha_track = $&alpha_track"
echo "alpha_hold = $&alpha_hold"
echo "threshold_gain_error_pct = $&gain_error_pct"
echo "bounces = $&bounces"
echo "threshold_error_lsb = $&threshold_error_lsb"
echo "p2r_margin_ns = $&p2r_margin_ns"
echo "sum_cm_v = $&sum_cm_v"
echo "tap_cm_v = $&tap_cm_v"
echo "tap_mid_v = $&tap_mid_v"
echo "cm_difference_mv = $&cm_difference_mv"
.endc
.end
