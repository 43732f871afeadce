switch on-resistance over signal level
.include design/bias.sp

.param vs=0.6

* FORCED LEVEL AND 1 MV PROBE
vsig a 0 dc 0.6
vprobe a b dc 0
vdel b c dc 1m
ebuf d 0 a 0 1
vhi g 0 {vdd}
vlo gb 0 0

* CANDIDATES
vp1 c s1 0
xn1 s1 g d1 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vr1 d1 d 0
vp2 c s2 0
xn2 s2 g d2 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vr2 d2 d 0
vp3 c s3 0
xp3 s3 gb d3 g sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vr3 d3 d 0
vp4 c s4 0
xn4 s4 g d4 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp4 s4 gb d4 g sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vr4 d4 d 0
vp5 c s5 0
xn5 s5 g d5 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp5 s5 gb d5 g sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vr5 d5 d 0

.dc vsig 0.1 1.0 0.01

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
run
let r_n013 = -1m/(i(vp1)-1e-15)
let r_n05 = -1m/(i(vp2)-1e-15)
let r_p013 = -1m/(i(vp3)-1e-15)
let r_tg05 = -1m/(i(vp4)-1e-15)
let r_tg013 = -1m/(i(vp5)-1e-15)
meas dc ron_nmos_top max r_n013 from=0.25 to=0.35
meas dc ron_nmos_ref max r_n05 from=0.35 to=0.45
meas dc ron_pmos_ref max r_p013 from=0.75 to=0.85
meas dc ron_tg05_mid max r_tg05 from=0.35 to=0.85
meas dc ron_tg013_mid max r_tg013 from=0.35 to=0.85
wrdata ron.txt r_n013 r_n05 r_p013 r_tg05 r_tg013
.endc
.end
