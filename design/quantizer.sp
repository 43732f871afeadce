.include summer.sp
.include ladder.sp
.include comparator.sp

.subckt quantizer vdd vss up un x1p x1n x2p x2n vcm vqrefp vqrefn p1d p1db p2r p2rb ckq q0 q1 q2 q3 q4 q5 q6

* SUMMING NETWORK AND THRESHOLDS
xsum vdd vss up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn summer
xlad vqrefp vqrefn vss t1 t2 t3 t4 t5 t6 t7 ladder

* COMPARATORS
* Comparator k takes the tap pair (t[k], t[8-k]) and drives q[k-1].
xc1 vdd vss sp sn t1 t7 ckq q0 qb0 comparator
xc2 vdd vss sp sn t2 t6 ckq q1 qb1 comparator
xc3 vdd vss sp sn t3 t5 ckq q2 qb2 comparator
xc4 vdd vss sp sn t4 t4 ckq q3 qb3 comparator
xc5 vdd vss sp sn t5 t3 ckq q4 qb4 comparator
xc6 vdd vss sp sn t6 t2 ckq q5 qb5 comparator
xc7 vdd vss sp sn t7 t1 ckq q6 qb6 comparator

* WIRE LOADS
xcw1 ckq vss cparasitic c=20f ; strobe line along seven comparators
xcw2 sp vss cparasitic c=10f ; summing node route to seven comparators
xcw3 sn vss cparasitic c=10f

.ends quantizer
