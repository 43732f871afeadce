.include bias.sp
.include clock_gen.sp
.include integrator1.sp
.include integrator2.sp
.include quantizer.sp

.subckt dsm_core vdd vss inp inn vrefp vrefn vqrefp vqrefn vcm vcmx ibias clk rst
+ q0 q1 q2 q3 q4 q5 q6 sel0 sel1 sel2 sel3 sel4 sel5 sel6

* BIAS AND CLOCKS
xbias vdd ibias vbp bias
xclock vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb ckq rstd rstdb clock_gen

* LOOP FILTER
xint1 vdd vss inp inn vrefp vrefn vcm vcmx vbp p1 p1b p1d p1db p2 p2b p2d p2db rstd rstdb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n integrator1
xint2 vdd vss x1p x1n vcm vcmx vbp p1 p1b p1d p1db p2 p2b p2d p2db rstd rstdb x2p x2n integrator2

* QUANTIZER
xquant vdd vss inp inn x1p x1n x2p x2n vcm vqrefp vqrefn p1d p1db p2r p2rb ckq
+ q0 q1 q2 q3 q4 q5 q6 quantizer

* TOP-LEVEL ROUTES
xcw1 x1p vss cparasitic c=15f
xcw2 x1n vss cparasitic c=15f
xcw3 x2p vss cparasitic c=10f
xcw4 x2n vss cparasitic c=10f
xcw5 vbp vss cparasitic c=20f
xcw6 inp vss cparasitic c=20f
xcw7 inn vss cparasitic c=20f
.ends dsm_core
