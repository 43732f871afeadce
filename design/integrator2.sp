.include ota2.sp
.include integrator2_network.sp

.subckt integrator2 vdd vss inp inn vcm vcmx vbp p1 p1b p1d p1db p2 p2b p2d p2db rstd rstdb outp outn
xnetwork vdd vss inp inn vcm vcmx p1 p1d p1db p2 p2d p2db rstd rstdb sump sumn outp outn integrator2_network
xota vdd vss sump sumn outp outn vcm vbp p1 p1b p2 p2b ota2
.ends integrator2
