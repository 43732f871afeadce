comparator resolve time, 1 mV at vcm, both polarities
.include ../design/comparator.sp
.include ../design/ladder.sp
.include ../design/summer.sp
.include ../design/clock_gen.sp

.param period=156.25n
.param vbig=10m vsmall=1m

* SOLVER
* The operating point goes straight to gmin stepping, as in the amplifier benches.
.option noopiter

* SUPPLY AND REFERENCES
* One ohm of supply routing, as in the clock_gen bench, where an ideal source at the pins stalled
* the gear step at the ss_cold clock edge.
vdd vdds 0 {vdd}
rdd vdds vdd 1
vcms vcm 0 0.6
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50
xlad vqrefp vqrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder

* CLOCK PHASES
* The run starts at the end of a phase 2, so the operating point has p2r holding the summing node
* at vcm and every comparator in reset. Each strobe follows p1d and ends inside p2r.
.include clock_phases.inc
xwq ckq 0 cparasitic c=20f ; strobe line, as in the quantizer

* SUMMING NODE
* Cycles 1 to 4 present -vbig, +vsmall, +vbig, -vsmall, so q must move in cycles 2 and 4.
* The node is driven by a mid-rail switch on p1d and then held by the summer, its inputs at vcm, and the comparator gates.
* The input steps 1 ns after each clock rise, while p1d is still low.
vin ind 0 pwl(0 {-vbig} {period} {-vbig} {period+1n} {vsmall} {2*period} {vsmall} {2*period+1n} {vbig} {3*period} {vbig} {3*period+1n} {-vsmall})
bsp spd 0 v = 0.6+0.5*v(ind)
bsn snd 0 v = 0.6-0.5*v(ind)
rsp spd spa 200
rsn snd sna 200
xnp sp p1d spa 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp sp p1db spa vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnn sn p1d sna 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn sn p1db sna vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rdp vcm up 200
rdn vcm un 200
rx1p vcm x1p 200
rx1n vcm x1n 200
rx2p vcm x2p 200
rx2n vcm x2n 200
xsum vdd 0 up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn summer

* DEVICE UNDER TEST AND THE OTHER SIX COMPARATORS
vdut vdut 0 {vdd}
xdut vdut 0 sp sn t4 t4 ckq q qb comparator
xk1 vdd 0 sp sn t1 t7 ckq k1 kb1 comparator
xk2 vdd 0 sp sn t2 t6 ckq k2 kb2 comparator
xk3 vdd 0 sp sn t3 t5 ckq k3 kb3 comparator
xk5 vdd 0 sp sn t5 t3 ckq k5 kb5 comparator
xk6 vdd 0 sp sn t6 t2 ckq k6 kb6 comparator
xk7 vdd 0 sp sn t7 t1 ckq k7 kb7 comparator

* OUTPUT LATCHES
* An SR latch holds while its comparator is in reset, so the operating point has two solutions
* for each. The nodesets start them low, the state that cycle 1 decides anyway.
.nodeset v(q)=0 v(k1)=0 v(k2)=0 v(k3)=0 v(k5)=0 v(k6)=0 v(k7)=0

* NEXT STAGE
.subckt qload vdd a
cw a 0 10f
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends qload
xlq vdd q qload
xlqb vdd qb qload

.tran 0.05n {4*period} 0 0.05n
.csparam period={period}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(q) v(qb) v(ckq) v(vdut) v(sp) v(sn) i(vdut)
run
let half = 0.5*v(vdut)[0]
let t2 = period
let t4 = 3*period
meas tran tck2 when v(ckq)=$&half rise=1 from=$&t2
meas tran tq2 when v(q)=$&half rise=1 from=$&tck2
meas tran tck4 when v(ckq)=$&half rise=1 from=$&t4
meas tran tq4 when v(q)=$&half fall=1 from=$&tck4
let rise_ns = (tq2-tck2)*1e9
let fall_ns = (tq4-tck4)*1e9
let resolve_ns = rise_ns
if fall_ns > rise_ns
  let resolve_ns = fall_ns
end
meas tran idut avg i(vdut) from=$&t2 to=$&t4
let power_uw = -idut*v(vdut)[0]*1e6
echo "resolve_rise_ns = $&rise_ns"
echo "resolve_fall_ns = $&fall_ns"
echo "resolve_ns = $&resolve_ns"
echo "comparator_power_uw = $&power_uw"
.endc
.end
