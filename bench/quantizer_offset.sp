quantizer offset referred to the summer input, binary search of the trip point in u
.include ../design/summer.sp
.include ../design/ladder.sp
.include ../design/comparator.sp

.param vin=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 50
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50
xlad vqrefp vqrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder

* CLOCK PHASES
* One sample a trial, in the channel's order. A first strobe while p2r holds the node at vcm leaves the
* comparators as a decision leaves them, and the strobe ends inside the reset, 12 ns after it began,
* so the reset kick is drained before p2r opens at 40 ns. p1d then tracks for 35 ns and ckq strobes
* 0.3 ns after p1d opens. The summer settles in well under 35 ns, so the channel's 75 ns of tracking
* is not simulated.
* q is read 15.4 ns after the strobe, well past the comparator's resolve time (4 ns at ss_cold). A trial
* that has not reached a rail by then is an error, never a decision.
vp2r p2rs 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rp2r p2rs p2r 50
vp2rb p2rbs 0 pwl(0 0 40n 0 40.2n {vdd})
rp2rb p2rbs p2rb 50
vp1d p1ds 0 pwl(0 0 41n 0 41.2n {vdd} 76n {vdd} 76.2n 0)
rp1d p1ds p1d 50
vp1db p1dbs 0 pwl(0 {vdd} 41n {vdd} 41.2n 0 76n 0 76.2n {vdd})
rp1db p1dbs p1db 50
vckq ckqs 0 pwl(0 0 1n 0 1.2n {vdd} 13n {vdd} 13.2n 0 76.3n 0 76.5n {vdd})
rckq ckqs ckq 50

* SIGNAL
* x1 and x2 sit at vcm, so y is u alone.
vup ua 0 {0.6+vin/2}
rdp ua up 200
vun ub 0 {0.6-vin/2}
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

* The step cap stays at the 0.5 ns that an 82 ns stop time gave before.
.tran 0.5n 92n 0 0.5n

.control
save v(q) v(qb)

* BINARY SEARCH
* q high means u beat the comparator's threshold, so the trip point lies below.
* 10 steps over +-256 mV leave 0.5 mV of resolution, a 24th of the 12 mV row. They are the first
* ten trials of the former 13-step search (0.06 mV), so a result moves by at most 0.25 mV.
let lo = -256m
let hi = 256m
let step = 0
while step < 10
  let mid = 0.5*(lo+hi)
  alterparam vin = $&mid
  reset
  run
  let qdiff_t = v(q)-v(qb)
  meas tran qdiff find qdiff_t at=91.9n
  set qdec = $&qdiff
  if abs(qdiff) < 0.9*v(vdd)[0]
    echo "Error: trial $&step not resolved at the read, q - qb = $&qdiff V"
  end
  destroy all
  if $qdec > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 500*(lo+hi)
echo "offset_mv = $&offset_mv"
.endc
.end
