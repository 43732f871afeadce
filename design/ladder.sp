.subckt ladder vqrefp vqrefn vss t1 t2 t3 t4 t5 t6 t7

* LOWER END RESISTOR
* Every resistor is built of one rppd unit, so the threshold gain is a count. A core segment is three
* units, which gives the end resistors third-segment steps. 35 units at each end need a loaded summer
* gain of 21/94 = 0.2234, the middle of what the extracted summer gives over the corners (0.214 to 0.228).
* The 94 units draw about 1.6 uA across 0.4 V.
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
xr19 el18 el19 vss rppd w=1u l=10u b=0
xr20 el19 el20 vss rppd w=1u l=10u b=0
xr21 el20 el21 vss rppd w=1u l=10u b=0
xr22 el21 el22 vss rppd w=1u l=10u b=0
xr23 el22 el23 vss rppd w=1u l=10u b=0
xr24 el23 el24 vss rppd w=1u l=10u b=0
xr25 el24 el25 vss rppd w=1u l=10u b=0
xr26 el25 el26 vss rppd w=1u l=10u b=0
xr27 el26 el27 vss rppd w=1u l=10u b=0
xr28 el27 el28 vss rppd w=1u l=10u b=0
xr29 el28 el29 vss rppd w=1u l=10u b=0
xr30 el29 el30 vss rppd w=1u l=10u b=0
xr31 el30 el31 vss rppd w=1u l=10u b=0
xr32 el31 el32 vss rppd w=1u l=10u b=0
xr33 el32 el33 vss rppd w=1u l=10u b=0
xr34 el33 el34 vss rppd w=1u l=10u b=0
xr35 el34 t0 vss rppd w=1u l=10u b=0

* CORE SEGMENTS AND TAPS
xr36 t0 m01 vss rppd w=1u l=10u b=0
xr37 m01 m02 vss rppd w=1u l=10u b=0
xr38 m02 t1 vss rppd w=1u l=10u b=0
xr39 t1 m11 vss rppd w=1u l=10u b=0
xr40 m11 m12 vss rppd w=1u l=10u b=0
xr41 m12 t2 vss rppd w=1u l=10u b=0
xr42 t2 m21 vss rppd w=1u l=10u b=0
xr43 m21 m22 vss rppd w=1u l=10u b=0
xr44 m22 t3 vss rppd w=1u l=10u b=0
xr45 t3 m31 vss rppd w=1u l=10u b=0
xr46 m31 m32 vss rppd w=1u l=10u b=0
xr47 m32 t4 vss rppd w=1u l=10u b=0
xr48 t4 m41 vss rppd w=1u l=10u b=0
xr49 m41 m42 vss rppd w=1u l=10u b=0
xr50 m42 t5 vss rppd w=1u l=10u b=0
xr51 t5 m51 vss rppd w=1u l=10u b=0
xr52 m51 m52 vss rppd w=1u l=10u b=0
xr53 m52 t6 vss rppd w=1u l=10u b=0
xr54 t6 m61 vss rppd w=1u l=10u b=0
xr55 m61 m62 vss rppd w=1u l=10u b=0
xr56 m62 t7 vss rppd w=1u l=10u b=0
xr57 t7 m71 vss rppd w=1u l=10u b=0
xr58 m71 m72 vss rppd w=1u l=10u b=0
xr59 m72 t8 vss rppd w=1u l=10u b=0

* UPPER END RESISTOR
xr60 t8 eh1 vss rppd w=1u l=10u b=0
xr61 eh1 eh2 vss rppd w=1u l=10u b=0
xr62 eh2 eh3 vss rppd w=1u l=10u b=0
xr63 eh3 eh4 vss rppd w=1u l=10u b=0
xr64 eh4 eh5 vss rppd w=1u l=10u b=0
xr65 eh5 eh6 vss rppd w=1u l=10u b=0
xr66 eh6 eh7 vss rppd w=1u l=10u b=0
xr67 eh7 eh8 vss rppd w=1u l=10u b=0
xr68 eh8 eh9 vss rppd w=1u l=10u b=0
xr69 eh9 eh10 vss rppd w=1u l=10u b=0
xr70 eh10 eh11 vss rppd w=1u l=10u b=0
xr71 eh11 eh12 vss rppd w=1u l=10u b=0
xr72 eh12 eh13 vss rppd w=1u l=10u b=0
xr73 eh13 eh14 vss rppd w=1u l=10u b=0
xr74 eh14 eh15 vss rppd w=1u l=10u b=0
xr75 eh15 eh16 vss rppd w=1u l=10u b=0
xr76 eh16 eh17 vss rppd w=1u l=10u b=0
xr77 eh17 eh18 vss rppd w=1u l=10u b=0
xr78 eh18 eh19 vss rppd w=1u l=10u b=0
xr79 eh19 eh20 vss rppd w=1u l=10u b=0
xr80 eh20 eh21 vss rppd w=1u l=10u b=0
xr81 eh21 eh22 vss rppd w=1u l=10u b=0
xr82 eh22 eh23 vss rppd w=1u l=10u b=0
xr83 eh23 eh24 vss rppd w=1u l=10u b=0
xr84 eh24 eh25 vss rppd w=1u l=10u b=0
xr85 eh25 eh26 vss rppd w=1u l=10u b=0
xr86 eh26 eh27 vss rppd w=1u l=10u b=0
xr87 eh27 eh28 vss rppd w=1u l=10u b=0
xr88 eh28 eh29 vss rppd w=1u l=10u b=0
xr89 eh29 eh30 vss rppd w=1u l=10u b=0
xr90 eh30 eh31 vss rppd w=1u l=10u b=0
xr91 eh31 eh32 vss rppd w=1u l=10u b=0
xr92 eh32 eh33 vss rppd w=1u l=10u b=0
xr93 eh33 eh34 vss rppd w=1u l=10u b=0
xr94 eh34 vqrefp vss rppd w=1u l=10u b=0

* TAP DECOUPLING
* The taps see only the static preamplifier gates, so 0.2 pF holds them against supply and clock coupling.
xc1 t1 vss cap_cmim w=11.5u l=11.5u ; 0.2 pF
xc2 t2 vss cap_cmim w=11.5u l=11.5u
xc3 t3 vss cap_cmim w=11.5u l=11.5u
xc4 t4 vss cap_cmim w=11.5u l=11.5u
xc5 t5 vss cap_cmim w=11.5u l=11.5u
xc6 t6 vss cap_cmim w=11.5u l=11.5u
xc7 t7 vss cap_cmim w=11.5u l=11.5u

.ends ladder
