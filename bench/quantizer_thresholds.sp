quantizer thresholds and summer gains, seven bisections at the loop's common modes
.include ../design/quantizer.sp
.include ../design/clock_gen.sp

.param period=156.25n
.param xcm1=0.6 xcm2=0.6
.param nclk=10
.param win=20m ntrial=4
.param u1=-0.342857 u2=-0.228571 u3=-0.114286 u4=0 u5=0.114286 u6=0.228571 u7=0.342857
.param x1g=0.1 x2g=0.2

* SUPPLY AND REFERENCES
* The supply is driven at the pins. Behind 1 ohm, KLU stopped this deck at ss_cold and ff_hot
* with a time step too small at vdd (Records, section Supply resistor of the quantizer decks).
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 50
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50

* CLOCK PHASES
.include clock_phases.inc

* SIGNAL
* Clock 0 warms up at zero and clock k (1 to 7) holds u at comparator k's trial point. The first
* run adds clock 8 with x1 alone and clock 9 with x2 alone off zero, for the summer's gains.
* Values change in phase 2, 0.7 of a period into the clock before.
.param te={0.7*period}
.param tr=1n
vu ud 0 pwl(
+ 0 0
+ {te} 0 {te+tr} {u1}
+ {te+period} {u1} {te+period+tr} {u2}
+ {te+2*period} {u2} {te+2*period+tr} {u3}
+ {te+3*period} {u3} {te+3*period+tr} {u4}
+ {te+4*period} {u4} {te+4*period+tr} {u5}
+ {te+5*period} {u5} {te+5*period+tr} {u6}
+ {te+6*period} {u6} {te+6*period+tr} {u7}
+ {te+7*period} {u7} {te+7*period+tr} 0)
vx1 x1d 0 pwl(0 0 {te+7*period} 0 {te+7*period+tr} {x1g} {te+8*period} {x1g} {te+8*period+tr} 0)
vx2 x2d 0 pwl(0 0 {te+8*period} 0 {te+8*period+tr} {x2g})
bup ua 0 v = 0.6 + v(ud)/2
bun ub 0 v = 0.6 - v(ud)/2
bx1p x1a 0 v = xcm1 + v(x1d)/2
bx1n x1b 0 v = xcm1 - v(x1d)/2
bx2p x2a 0 v = xcm2 + v(x2d)/2
bx2n x2b 0 v = xcm2 - v(x2d)/2
rdp ua up 200
rdn ub un 200
rx1p x1a x1p 200
rx1n x1b x1n 200
rx2p x2a x2p 200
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

* The quantizer bench's reltol of 1e-3 placed every transition of its ramp within 1 uV of 1e-4.
* KLU factors the matrix in a fourteenth of the default solver's time; with the supply at the
* pins it gave the same seven thresholds at the four corners (Records, sections Threads and
* solver, and Supply resistor of the quantizer decks).
.option klu reltol=1e-3
.tran 1n {nclk*period} 0 1n
.csparam win={win} ntrial={ntrial}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(p1d) v(xq.sp) v(xq.sn) v(ud) v(x1d) v(x2d)
let period = 156.25n
let lsb = 0.8/7
let lo = vector(7)
let hi = vector(7)
foreach k 0 1 2 3 4 5 6
  let lo[$k] = (2*$k - 6)/7*0.4 - win
  let hi[$k] = (2*$k - 6)/7*0.4 + win
end

* BISECTION
* Each run tests all seven comparators, comparator k on clock k at the middle of its interval.
* Four runs halve a window of +-20 mV (0.17 LSB) around each ideal threshold down to 2.5 mV
* (0.022 LSB). Each run starts afresh, so these are the first four of the five runs that halved it
* to 1.25 mV, and each threshold lies within 0.63 mV of theirs, with the same summer gains
* (Records, section Threads and solver).
let trial = 0
while trial < ntrial
  let mid = 0.5*(lo+hi)
  foreach k 1 2 3 4 5 6 7
    let m = mid[$k - 1]
    alterparam u$k = $&m
  end
  if trial = 1
    alterparam nclk = 8
  end
  reset
  run
  let half = 0.5*v(vdd)[0]
  meas tran ts1 when v(p1d)=$&half fall=2
  foreach k 0 1 2 3 4 5 6
    let tread = ts1 + $k*period + 0.4*period
    meas tran qk find v(q$k) at=$&tread
    if qk > half
      let hi[$k] = mid[$k]
    else
      let lo[$k] = mid[$k]
    end
  end

* SUMMER GAINS
* The held differential just before the strobe, fitted against u over the seven trial clocks of
* the first run, then on the two gain clocks.
  if trial = 0
    let dsum = v(xq.sp)-v(xq.sn)
    let su = 0
    let suu = 0
    let ss = 0
    let sus = 0
    foreach k 0 1 2 3 4 5 6
      let th = ts1 + $k*period - 0.6n
      meas tran sk find dsum at=$&th
      let su = su + mid[$k]
      let suu = suu + mid[$k]*mid[$k]
      let ss = ss + sk
      let sus = sus + mid[$k]*sk
    end
    let alpha_u = (7*sus - su*ss)/(7*suu - su*su)
    let s0 = (ss - alpha_u*su)/7
    let th = ts1 + 7*period - 0.6n
    meas tran s8 find dsum at=$&th
    let th = ts1 + 8*period - 0.6n
    meas tran s9 find dsum at=$&th
    let alpha_x1 = (s8 - s0)/0.1
    let alpha_x2 = (s9 - s0)/0.2
    let summer_offset_mv = 1000*s0
    set alpha_u = "$&alpha_u"
    set alpha_x1 = "$&alpha_x1"
    set alpha_x2 = "$&alpha_x2"
    set summer_offset_mv = "$&summer_offset_mv"
    destroy all
  else
    destroy all
  end
  let trial = trial + 1
end

* OUTPUTS
* A threshold within one step of its window's edge was not bracketed, so the run fails.
let resolution = 2*win*exp(-0.693147*ntrial)
let threshold = 0.5*(lo+hi)
let unbracketed = 0
foreach k 0 1 2 3 4 5 6
  let ideal = (2*$k - 6)/7*0.4
  if abs(threshold[$k] - ideal) > win - 2*resolution
    let unbracketed = unbracketed + 1
  end
end
foreach k 1 2 3 4 5 6 7
  let t = threshold[$k - 1]
  echo "threshold_$k = $&t"
end
echo "alpha_u = $alpha_u"
echo "alpha_x1 = $alpha_x1"
echo "alpha_x2 = $alpha_x2"
echo "summer_offset_mv = $summer_offset_mv"
echo "unbracketed = $&unbracketed"
.endc
.end
