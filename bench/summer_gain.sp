summer gain from u to sp - sn while the bottom plates track, loaded as in the quantizer
.include ../design/quantizer.sp

.param ustep=100m

* SUPPLY, REFERENCES AND INPUTS
* x1 and x2 sit at vcm, so the top plates move with u alone.
vdd vdd 0 {vdd}
vcms vcm 0 0.6
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50
vu ud 0 pwl(0 {-ustep/2} 60n {-ustep/2} 61n {ustep/2})
bup ups 0 v = 0.6+0.5*v(ud)
bun uns 0 v = 0.6-0.5*v(ud)
rup ups up 50
run uns un 50
rx1p vcm x1p 50
rx1n vcm x1n 50
rx2p vcm x2p 50
rx2n vcm x2n 50

* CLOCK PHASES
* Reset on p2r until 20 ns, then the bottom plates track from 22 ns. ckq stays low, so the seven
* comparators load the summing node in their reset state, as they do while the loop tracks.
vp2r p2rs 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rp2r p2rs p2r 50
vp2rb p2rbs 0 pwl(0 0 20n 0 20.2n {vdd})
rp2rb p2rbs p2rb 50
vp1d p1ds 0 pwl(0 0 22n 0 22.2n {vdd})
rp1d p1ds p1d 50
vp1db p1dbs 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)
rp1db p1dbs p1db 50
vckq ckqs 0 0
rckq ckqs ckq 50

* The quantizer holds the summer with its seven comparators, ladder and wire loads.
xdut vdd 0 up un x1p x1n x2p x2n vcm vqrefp vqrefn p1d p1db p2r p2rb ckq q0 q1 q2 q3 q4 q5 q6 quantizer

.tran 0.05n 100n 0 0.05n
.csparam ustep={ustep}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save v(xdut.sp) v(xdut.sn) v(up) v(un)
run
let top = v(xdut.sp) - v(xdut.sn)
let bottom = v(up) - v(un)
meas tran before avg top from=50n to=58n
meas tran after avg top from=90n to=98n
meas tran ubefore avg bottom from=50n to=58n
meas tran uafter avg bottom from=90n to=98n
let alpha_u = (after - before)/(uafter - ubefore)
echo "alpha_u = $&alpha_u"
.endc
.end
