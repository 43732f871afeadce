.subckt ladder vqrefp vqrefn vss t1 t2 t3 t4 t5 t6 t7

* LOWER END RESISTOR
* Each end resistor is 19 units in series, the same rppd unit as a core segment, so the threshold gain is a count.
* With the strobe ending inside the summer reset, the slow ramp of the quantizer bench with the extracted leaves
* placed the thresholds 1.17 to 1.21 times their ideal spacing with 15-unit ends over the corners and crossings,
* which 19 units scale by 38/46. 46 units across 0.4 V draw about 3.3 uA.
xr1 vqrefn el1 vss rppd w=1u l=10u b=0 ; 2.6 kohm unit, 1u wide for matching
xr2 el1 el2 vss rppd w=1u l=10u b=0
xr3 el2 el3 vss rppd w=1u l=10u b=0
xr4 el3 el4 vss rppd w=1u l=10u b=0
xr5 el4 el5 vss rppd w=1u l=10u b=0
xr6 el5 el6 vss rppd w=1u l=10u b=0
xr7 el6 el7 vss rppd w=1u l=10u b=0
xr8 el7 el8 vss rppd w=1u l=10u b=0
xr9 el8 el9 vss rppd w=1u l=10u b=0
xr10 el9 el10 vss rppd w=1u l=10u b=0
xr11 el10 el11 vss rppd w=1u l=10u b=0
xr12 el11 el12 vss rppd w=1u l=10u b=0
xr13 el12 el13 vss rppd w=1u l=10u b=0
xr14 el13 el14 vss rppd w=1u l=10u b=0
xr15 el14 el15 vss rppd w=1u l=10u b=0
xr16 el15 el16 vss rppd w=1u l=10u b=0
xr17 el16 el17 vss rppd w=1u l=10u b=0
xr18 el17 el18 vss rppd w=1u l=10u b=0
xr19 el18 t0 vss rppd w=1u l=10u b=0

* CORE SEGMENTS AND TAPS
xr20 t0 t1 vss rppd w=1u l=10u b=0
xr21 t1 t2 vss rppd w=1u l=10u b=0
xr22 t2 t3 vss rppd w=1u l=10u b=0
xr23 t3 t4 vss rppd w=1u l=10u b=0
xr24 t4 t5 vss rppd w=1u l=10u b=0
xr25 t5 t6 vss rppd w=1u l=10u b=0
xr26 t6 t7 vss rppd w=1u l=10u b=0
xr27 t7 t8 vss rppd w=1u l=10u b=0

* UPPER END RESISTOR
xr28 t8 eh1 vss rppd w=1u l=10u b=0
xr29 eh1 eh2 vss rppd w=1u l=10u b=0
xr30 eh2 eh3 vss rppd w=1u l=10u b=0
xr31 eh3 eh4 vss rppd w=1u l=10u b=0
xr32 eh4 eh5 vss rppd w=1u l=10u b=0
xr33 eh5 eh6 vss rppd w=1u l=10u b=0
xr34 eh6 eh7 vss rppd w=1u l=10u b=0
xr35 eh7 eh8 vss rppd w=1u l=10u b=0
xr36 eh8 eh9 vss rppd w=1u l=10u b=0
xr37 eh9 eh10 vss rppd w=1u l=10u b=0
xr38 eh10 eh11 vss rppd w=1u l=10u b=0
xr39 eh11 eh12 vss rppd w=1u l=10u b=0
xr40 eh12 eh13 vss rppd w=1u l=10u b=0
xr41 eh13 eh14 vss rppd w=1u l=10u b=0
xr42 eh14 eh15 vss rppd w=1u l=10u b=0
xr43 eh15 eh16 vss rppd w=1u l=10u b=0
xr44 eh16 eh17 vss rppd w=1u l=10u b=0
xr45 eh17 eh18 vss rppd w=1u l=10u b=0
xr46 eh18 vqrefp vss rppd w=1u l=10u b=0

* TAP DECOUPLING
xc1 t1 vss cap_cmim w=11.5u l=11.5u ; 0.2 pF absorbs the kickback of two comparator gates
xc2 t2 vss cap_cmim w=11.5u l=11.5u
xc3 t3 vss cap_cmim w=11.5u l=11.5u
xc4 t4 vss cap_cmim w=11.5u l=11.5u
xc5 t5 vss cap_cmim w=11.5u l=11.5u
xc6 t6 vss cap_cmim w=11.5u l=11.5u
xc7 t7 vss cap_cmim w=11.5u l=11.5u

.ends ladder
