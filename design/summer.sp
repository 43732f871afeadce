.subckt summer vdd vss up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn

* CAPACITOR ARRAY
* Every capacitor is built from 125 fF units: Cu two, C1 four, C2 one.
xcp1 sp bup cap_cmim w=9.075u l=9.075u ; 125 fF unit
xcp2 sp bup cap_cmim w=9.075u l=9.075u
xcp3 sp b1p cap_cmim w=9.075u l=9.075u
xcp4 sp b1p cap_cmim w=9.075u l=9.075u
xcp5 sp b1p cap_cmim w=9.075u l=9.075u
xcp6 sp b1p cap_cmim w=9.075u l=9.075u
xcp7 sp b2p cap_cmim w=9.075u l=9.075u
xcn1 sn bun cap_cmim w=9.075u l=9.075u
xcn2 sn bun cap_cmim w=9.075u l=9.075u
xcn3 sn b1n cap_cmim w=9.075u l=9.075u
xcn4 sn b1n cap_cmim w=9.075u l=9.075u
xcn5 sn b1n cap_cmim w=9.075u l=9.075u
xcn6 sn b1n cap_cmim w=9.075u l=9.075u
xcn7 sn b2n cap_cmim w=9.075u l=9.075u

* HOLD CAPACITORS
* Once p1d opens, the plates of each side float together, so only these caps hold the node against the strobe kickback of seven comparators.
xch1 sp vss cap_cmim w=9.075u l=9.075u
xch2 sp vss cap_cmim w=9.075u l=9.075u
xch3 sp vss cap_cmim w=9.075u l=9.075u
xch4 sp vss cap_cmim w=9.075u l=9.075u
xch5 sn vss cap_cmim w=9.075u l=9.075u
xch6 sn vss cap_cmim w=9.075u l=9.075u
xch7 sn vss cap_cmim w=9.075u l=9.075u
xch8 sn vss cap_cmim w=9.075u l=9.075u

* TRACK SWITCHES, PHASE 1 DELAYED
* Switches scale with their capacitor, so charge injection at p1d sets one gain for every input.
* They are kept narrow because the injection lands on floating plates and moves the held sum.
xmt1 bup p1d up vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; L 0.5u for mid-rail, 0.3u/0.6u per unit cap
xmt1p bup p1db up vdd sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt2 b1p p1d x1p vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt2p b1p p1db x1p vdd sg13_lv_pmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmt3 b2p p1d x2p vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3p b2p p1db x2p vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt4 bun p1d un vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt4p bun p1db un vdd sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt5 b1n p1d x1n vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt5p b1n p1db x1n vdd sg13_lv_pmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmt6 b2n p1d x2n vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt6p b2n p1db x2n vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RESET SWITCHES, LATE PHASE 2
xmr1 bup p2r vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1p bup p2rb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 b1p p2r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2p b1p p2rb vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr3 b2p p2r vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3p b2p p2rb vcm vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4 bun p2r vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4p bun p2rb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5 b1n p2r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr5p b1n p2rb vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr6 b2n p2r vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr6p b2n p2rb vcm vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr7 sp p2r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; top plate with about 1.5 pF settles in 12 ns at ss_cold
xmr7p sp p2rb vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr8 sn p2r vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr8p sn p2rb vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends summer
