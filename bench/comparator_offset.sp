comparator input offset, binary search of the trip point
.include ../design/comparator.sp
.include ../design/ladder.sp
.include ../design/summer.sp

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
* One strobe a trial: the node is released at 18 ns and strobed at 18.3 ns, after the latch has reset.
vp1d p1ds 0 pwl(0 {vdd} 17.9n {vdd} 18.1n 0)
rp1d p1ds p1d 50
vp1db p1dbs 0 pwl(0 0 17.9n 0 18.1n {vdd})
rp1db p1dbs p1db 50
vckq ckqs 0 pwl(0 0 18.2n 0 18.4n {vdd})
rckq ckqs ckq 50
vp2r p2r 0 0
vp2rb p2rb 0 {vdd}

* SUMMING NODE
vsp spd 0 {0.6+vin/2}
vsn snd 0 {0.6-vin/2}
rsp spd spa 200
rsn snd sna 200
xnp sp p1d spa 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp sp p1db spa vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnn sn p1d sna 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn sn p1db sna vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SUMMER LOAD
* The summer, with its inputs at vcm, holds the node as in the channel once p1d opens.
rdp vcms up 200
rdn vcms un 200
rx1p vcms x1p 200
rx1n vcms x1n 200
rx2p vcms x2p 200
rx2n vcms x2n 200
xsum vdd 0 up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn summer

* DEVICE UNDER TEST
* Both threshold inputs sit on the middle tap, so the trip point is the offset itself.
xdut vdd 0 sp sn t4 t4 ckq q qb comparator

* NEXT STAGE
.subckt qload vdd a
cw a 0 10f
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends qload
xlq vdd q qload
xlqb vdd qb qload

* KLU factors the matrix in a fourteenth of the time of the default solver (Records, section
* Threads and solver).
.option klu
.tran 0.05n 40n 0 0.05n

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(q) v(qb)
* BINARY SEARCH
* q high means the input beat the comparator's own threshold, so the trip point lies below.
* 6 steps over +-10 mV leave 0.31 mV of resolution, a 32nd of the 10 mV row. Each trial starts
* afresh from its operating point, so for a trip point inside +-10 mV these are the first eight
* trials of the former 10 steps over +-40 mV less the two at 20 and 10 mV; the largest of 120
* samples was 5.74 mV (Records, section Threads and solver).
let lo = -10m
let hi = 10m
let step = 0
while step < 6
  let mid = 0.5*(lo+hi)
  alterparam vin = $&mid
  reset
  run
  let qdiff_t = v(q)-v(qb)
  meas tran qdiff find qdiff_t at=39n
  set qdec = $&qdiff
  destroy all
  if $qdec > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
* A final interval that still touches either end of the range did not bracket the trip point,
* so it prints no offset, the sample gives no value and the row fails.
let offset_mv = 500*(lo+hi)
if lo < -9.99m
  echo "Error: the trip point lies at or below the search range, -10 mV"
else
  if hi > 9.99m
    echo "Error: the trip point lies at or above the search range, +10 mV"
  else
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
