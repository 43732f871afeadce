quantizer offset referred to the summer input, binary search of the trip point in u
.include ../design/summer.sp
.include ../design/ladder.sp
.include ../design/comparator.sp
.include ../design/clock_gen.sp

.param period=156.25n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 50
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50
xlad vqrefp vqrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder

* SIGNAL
* x1 and x2 sit at vcm, so y is u alone. The control script alters vup and vun in phase 2.
vup ua 0 0.6
rdp ua up 200
vun ub 0 0.6
rdn ub un 200
rx1p vcms x1p 200
rx1n vcms x1n 200
rx2p vcms x2p 200
rx2n vcms x2n 200

* SUMMER AND COMPARATORS
* The middle comparator is measured, and the other six load the summing node as in the channel.
xsum vdd 0 up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn summer
xdut vdd 0 sp sn t4 t4 ckq q qb comparator
xk1 vdd 0 sp sn t1 t7 ckq k1 kb1 comparator
xk2 vdd 0 sp sn t2 t6 ckq k2 kb2 comparator
xk3 vdd 0 sp sn t3 t5 ckq k3 kb3 comparator
xk5 vdd 0 sp sn t5 t3 ckq k5 kb5 comparator
xk6 vdd 0 sp sn t6 t2 ckq k6 kb6 comparator
xk7 vdd 0 sp sn t7 t1 ckq k7 kb7 comparator
xwq ckq 0 cparasitic c=20f ; strobe line, as in the quantizer

* NEXT STAGE
.subckt qload vdd a
cw a 0 10f
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends qload
xlq vdd q qload
xlqb vdd qb qload

* CLOCK PHASES
* Mismatch is drawn in netlist order, so the clock generator is placed after every measured
* device. A seed then keeps its draw of the summer and the comparators when the clocking changes.
.include clock_phases.inc

* SOLVER
* KLU takes 43 % off the run on one thread (Records, section Threads and solver). The
* tracking is quiet, so the step cap is 1 ns. reltol 1e-3, against the configuration's 1e-4, takes
* about 40 % off; on 45 samples over the four corners it gave the same offsets but two, which
* moved by one search step (Records, section Run time of the preamplified quantizer).
.option klu reltol=1e-3

* Clock 0 settles at u = 0 and clock k (1 to 6) is trial k. The run stops 25 ns after each
* clk fall, past the read at every corner, and resumes with the next u.
.tran 0.5n {7*period} 0 1n
.csparam period={period}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(q) v(qb) v(ckq) v(vdd)

* BINARY SEARCH
* q high means u beat the comparator's threshold, so the trip point lies below.
* 6 steps over +-32 mV leave 1 mV of resolution, a 12th of the 12 mV row; the largest of the
* 120 offsets was 19.25 mV (Records, section Threads and solver). A trip point within a step of
* either end of the range was not bracketed.
* q is read 15.4 ns after the strobe, well past the comparator's resolve time (4 ns at ss_cold). A trial
* that has not reached a rail by then is an error, never a decision.
* A failed trial or an unbracketed trip point prints no offset, so the sample gives no value and
* the row fails.
let lo = -32m
let hi = 32m
let bad = 0
* A stop condition fires again at every later point until it is deleted. The first stop prints
* the operating point's stale Newton message, which is not a failure.
let step = 0
while step < 6
  let tfall = (step + 1.5)*period
  let tstop = tfall + 25n
  stop when time > $&tstop
  if step = 0
    run
  else
    resume
  end
  delete all

  let half = 0.5*v(vdd)[0]
  meas tran tstrobe when v(ckq)=$&half rise=1 from=$&tfall
  if tstrobe < tfall
    echo "Error: trial $&step has no strobe"
    let bad = 1
  end
  let tread = tstrobe + 15.4n
  if tread > tstop
    echo "Error: trial $&step read at $&tread s, after the stop"
    let bad = 1
  end
  meas tran qread find v(q) at=$&tread
  meas tran qbread find v(qb) at=$&tread
  let qdiff = qread - qbread
  if abs(qdiff) < 1.8*half
    echo "Error: trial $&step not resolved at the read, q - qb = $&qdiff V"
    let bad = 1
  end
  let mid = 0.5*(lo+hi)
  if qdiff > 0
    let hi = mid
  else
    let lo = mid
  end

  let mid = 0.5*(lo+hi)
  let vp = 0.6 + mid/2
  let vn = 0.6 - mid/2
  alter vup dc = $&vp
  alter vun dc = $&vn
  let step = step + 1
end
if lo < -31.9m
  echo "Error: the trip point lies below the search range"
  let bad = 1
end
if hi > 31.9m
  echo "Error: the trip point lies above the search range"
  let bad = 1
end
let offset_mv = 500*(lo+hi)
if bad = 0
  echo "offset_mv = $&offset_mv"
end
.endc
.end
