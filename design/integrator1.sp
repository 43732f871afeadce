.include ota1.sp
.include integrator1_network.sp

.subckt integrator1 vdd vss inp inn vrefp vrefn vcm vcmx vbp p1 p1b p1d p1db p2 p2b p2d p2db
+ rstd rstdb sel0 sel1 sel2 sel3 sel4 sel5 sel6 outp outn
xnetwork vdd vss inp inn vrefp vrefn vcmx p1 p1d p1db p2 p2d rstd rstdb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sump sumn outp outn integrator1_network
xota vdd vss sump sumn outp outn vcm vbp p1 p1b p2 p2b ota1
.ends integrator1
