.subckt summer vdd vss up un x1p x1n x2p x2n vcm p1d p1db p2r p2rb sp sn

* CAPACITOR ARRAY
* Every capacitor is built from 125 fF units: Cu six, C1 twelve, C2 three.
* There are no hold capacitors, because the comparators' preamplifiers keep the latch kickback off sp and sn.
xcp1 sp bup cap_cmim w=9.075u l=9.075u ; 125 fF unit
xcp2 sp bup cap_cmim w=9.075u l=9.075u
xcp3 sp bup cap_cmim w=9.075u l=9.075u
xcp4 sp bup cap_cmim w=9.075u l=9.075u
xcp5 sp bup cap_cmim w=9.075u l=9.075u
xcp6 sp bup cap_cmim w=9.075u l=9.075u
xcp7 sp b1p cap_cmim w=9.075u l=9.075u
xcp8 sp b1p cap_cmim w=9.075u l=9.075u
xcp9 sp b1p cap_cmim w=9.075u l=9.075u
xcp10 sp b1p cap_cmim w=9.075u l=9.075u
xcp11 sp b1p cap_cmim w=9.075u l=9.075u
xcp12 sp b1p cap_cmim w=9.075u l=9.075u
xcp13 sp b1p cap_cmim w=9.075u l=9.075u
xcp14 sp b1p cap_cmim w=9.075u l=9.075u
xcp15 sp b1p cap_cmim w=9.075u l=9.075u
xcp16 sp b1p cap_cmim w=9.075u l=9.075u
xcp17 sp b1p cap_cmim w=9.075u l=9.075u
xcp18 sp b1p cap_cmim w=9.075u l=9.075u
xcp19 sp b2p cap_cmim w=9.075u l=9.075u
xcp20 sp b2p cap_cmim w=9.075u l=9.075u
xcp21 sp b2p cap_cmim w=9.075u l=9.075u
xcn1 sn bun cap_cmim w=9.075u l=9.075u
xcn2 sn bun cap_cmim w=9.075u l=9.075u
xcn3 sn bun cap_cmim w=9.075u l=9.075u
xcn4 sn bun cap_cmim w=9.075u l=9.075u
xcn5 sn bun cap_cmim w=9.075u l=9.075u
xcn6 sn bun cap_cmim w=9.075u l=9.075u
xcn7 sn b1n cap_cmim w=9.075u l=9.075u
xcn8 sn b1n cap_cmim w=9.075u l=9.075u
xcn9 sn b1n cap_cmim w=9.075u l=9.075u
xcn10 sn b1n cap_cmim w=9.075u l=9.075u
xcn11 sn b1n cap_cmim w=9.075u l=9.075u
xcn12 sn b1n cap_cmim w=9.075u l=9.075u
xcn13 sn b1n cap_cmim w=9.075u l=9.075u
xcn14 sn b1n cap_cmim w=9.075u l=9.075u
xcn15 sn b1n cap_cmim w=9.075u l=9.075u
xcn16 sn b1n cap_cmim w=9.075u l=9.075u
xcn17 sn b1n cap_cmim w=9.075u l=9.075u
xcn18 sn b1n cap_cmim w=9.075u l=9.075u
xcn19 sn b2n cap_cmim w=9.075u l=9.075u
xcn20 sn b2n cap_cmim w=9.075u l=9.075u
xcn21 sn b2n cap_cmim w=9.075u l=9.075u

* INJECTION COMPENSATION
* The PMOS halves of the track switches are twice as wide as the NMOS halves, so opening them lifts
* sp and sn by about 13 mV. The whole array floats once p1d opens, and the preamplifier tails are
* resistors, so that offset against the taps would scale the thresholds by 3 to 5 %. A small cap
* from p1d to each top plate pulls the node back to within 5 mV of the taps at every corner.
xcc1 sp p1d cap_cmim w=1.6u l=1.6u ; about 4 fF, set by simulation against the floating array
xcc2 sn p1d cap_cmim w=1.6u l=1.6u

* TRACK SWITCHES, PHASE 1 DELAYED
* Switches scale with their capacitor, so charge injection at p1d sets one gain for every input.
* They are kept narrow because the injection lands on floating plates and moves the held sum.
xmt1 bup p1d up vss sg13_lv_nmos w=1.8u l=0.5u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; L 0.5u for mid-rail, 0.3u/0.6u per unit cap
xmt1p bup p1db up vdd sg13_lv_pmos w=3.6u l=0.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xmt2 b1p p1d x1p vss sg13_lv_nmos w=3.6u l=0.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xmt2p b1p p1db x1p vdd sg13_lv_pmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
xmt3 b2p p1d x2p vss sg13_lv_nmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmt3p b2p p1db x2p vdd sg13_lv_pmos w=1.8u l=0.5u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmt4 bun p1d un vss sg13_lv_nmos w=1.8u l=0.5u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmt4p bun p1db un vdd sg13_lv_pmos w=3.6u l=0.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xmt5 b1n p1d x1n vss sg13_lv_nmos w=3.6u l=0.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xmt5p b1n p1db x1n vdd sg13_lv_pmos w=7.2u l=0.5u as=2.448p ad=2.448p ps=15.08u pd=15.08u
xmt6 b2n p1d x2n vss sg13_lv_nmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmt6p b2n p1db x2n vdd sg13_lv_pmos w=1.8u l=0.5u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* RESET SWITCHES, LATE PHASE 2
xmr1 bup p2r vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.5u/1u per unit cap
xmr1p bup p2rb vcm vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmr2 b1p p2r vcm vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmr2p b1p p2rb vcm vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr3 b2p p2r vcm vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmr3p b2p p2rb vcm vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr4 bun p2r vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr4p bun p2rb vcm vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmr5 b1n p2r vcm vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmr5p b1n p2rb vcm vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr6 b2n p2r vcm vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmr6p b2n p2rb vcm vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr7 sp p2r vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; top plate with about 3.3 pF settles in about 20 ns at ss_cold
xmr7p sp p2rb vcm vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmr8 sn p2r vcm vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr8p sn p2rb vcm vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends summer
