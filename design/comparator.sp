.subckt comparator vdd vss sp sn tp tn ckq q qb

* PREAMPLIFIER INPUT PAIRS
* Two equal pairs with tails of their own share the loads, so ap - an follows (sp - sn) - (tp - tn).
* The threshold scale is then a ratio of like devices at every corner.
xm40 an sp sa vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 18 um2 for matching, about 95 fF a side on the summing node
xm41 ap sn sa vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm42 ap tp ta vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; equal to the signal pair
xm43 an tn ta vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* PREAMPLIFIER TAILS
* Long rppd tails, about 80 kohm, need no bias line and match to about 0.1 %. A tail mismatch
* scales one pair against the other and moves every comparator whose threshold is off zero.
xr40 sa vss vss rppd w=1u l=30u b=9 ; 300 squares, about 80 kohm
xr41 ta vss vss rppd w=1u l=30u b=9

* PREAMPLIFIER LOADS
* Each load carries the current of both pairs, so PMOS loads in weak inversion would add about as
* much offset as the pairs. rppd loads add almost none. Load and tail are the same rppd, so the
* load drop is a fixed share of the tail voltage and the output common mode needs no bias line.
xr42 vdd ap vss rppd w=1u l=38u b=9 ; about 100 kohm, gain 3.4 to 4.6 over the corners
xr43 vdd an vss rppd w=1u l=38u b=9

* STRONGARM TAIL AND INPUT PAIR
* ap rises with sp, so the left branch wins and q goes high when (sp - sn) > (tp - tn).
xm0 tail ckq vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short for a fast strobe edge
xm1 dl ap tail vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 16 um2, its offset is divided by the preamplifier gain
xm3 dr an tail vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* CROSS-COUPLED LATCH
xm5 on op dl vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3 um2 a device for matching
xm6 op on dr vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm7 on op vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm8 op on vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* RESET
xm9 on ckq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 op ckq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 dl ckq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the branch nodes to avoid memory
xm12 dr ckq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The equalizers make the reset the same for either decision, so the kick it leaves on ap and an carries no memory.
xm21 dl ckq dr vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm22 on ckq op vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS
* Two inverters a side give on and op a load that does not depend on the stored state; the NAND inputs alone made the latch favour its last decision.
* The first inverter switches low, near 0.4 V, so the common dip of on and op at a small input passes it.
xm23 onb on vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24 onb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm25 opb op vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 opb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27 sb onb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm28 sb onb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm29 rb opb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm30 rb opb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR LATCH
xm13 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 q sb n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm16 n1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm19 qb rb n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 n2 q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
