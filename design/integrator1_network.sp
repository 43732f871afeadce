.include dac_unit.sp

.subckt integrator1_network vdd vss inp inn vrefp vrefn vcmx p1 p1d p1db p2 p2d rstd rstdb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sump sumn outp outn

* SELECT COMPLEMENTS
xmsel0n selb0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xmsel0p selb0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel1n selb1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel1p selb1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel2n selb2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel2p selb2 sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel3n selb3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel3p selb3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel4n selb4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel4p selb4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel5n selb5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel5p selb5 sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel6n selb6 sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsel6p selb6 sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SAMPLING AND DAC ARRAY, P SIDE
* The p-side units and Cint feed the inverting input, so x1 grows with u - v.
* Unit k of the p side goes to vrefp when sel[k] is high, and its n-side twin to vrefn.
xmt1p topp p1 vcmx vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u ; 450 ohm at 0.3 V, slow cold
xmt2p topp p2 sumn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u ; 225 ohm, keeps the array pole far above the loop
xdacp0 vdd vss topp inp vrefp vrefn p1d p1db p2d sel0 gpp0 gpn0 dac_unit
xdacp1 vdd vss topp inp vrefp vrefn p1d p1db p2d sel1 gpp1 gpn1 dac_unit
xdacp2 vdd vss topp inp vrefp vrefn p1d p1db p2d sel2 gpp2 gpn2 dac_unit
xdacp3 vdd vss topp inp vrefp vrefn p1d p1db p2d sel3 gpp3 gpn3 dac_unit
xdacp4 vdd vss topp inp vrefp vrefn p1d p1db p2d sel4 gpp4 gpn4 dac_unit
xdacp5 vdd vss topp inp vrefp vrefn p1d p1db p2d sel5 gpp5 gpn5 dac_unit
xdacp6 vdd vss topp inp vrefp vrefn p1d p1db p2d sel6 gpp6 gpn6 dac_unit
xcip0 sumn outp cap_cmim w=13.75u l=13.75u ; Cint as 7 units, a1 = 1
xcip1 sumn outp cap_cmim w=13.75u l=13.75u
xcip2 sumn outp cap_cmim w=13.75u l=13.75u
xcip3 sumn outp cap_cmim w=13.75u l=13.75u
xcip4 sumn outp cap_cmim w=13.75u l=13.75u
xcip5 sumn outp cap_cmim w=13.75u l=13.75u
xcip6 sumn outp cap_cmim w=13.75u l=13.75u

* SAMPLING AND DAC ARRAY, N SIDE
xmt1n topn p1 vcmx vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmt2n topn p2 sump vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xdacn0 vdd vss topn inn vrefp vrefn p1d p1db p2d selb0 gpn0 gpp0 dac_unit
xdacn1 vdd vss topn inn vrefp vrefn p1d p1db p2d selb1 gpn1 gpp1 dac_unit
xdacn2 vdd vss topn inn vrefp vrefn p1d p1db p2d selb2 gpn2 gpp2 dac_unit
xdacn3 vdd vss topn inn vrefp vrefn p1d p1db p2d selb3 gpn3 gpp3 dac_unit
xdacn4 vdd vss topn inn vrefp vrefn p1d p1db p2d selb4 gpn4 gpp4 dac_unit
xdacn5 vdd vss topn inn vrefp vrefn p1d p1db p2d selb5 gpn5 gpp5 dac_unit
xdacn6 vdd vss topn inn vrefp vrefn p1d p1db p2d selb6 gpn6 gpp6 dac_unit
xcin0 sump outn cap_cmim w=13.75u l=13.75u
xcin1 sump outn cap_cmim w=13.75u l=13.75u
xcin2 sump outn cap_cmim w=13.75u l=13.75u
xcin3 sump outn cap_cmim w=13.75u l=13.75u
xcin4 sump outn cap_cmim w=13.75u l=13.75u
xcin5 sump outn cap_cmim w=13.75u l=13.75u
xcin6 sump outn cap_cmim w=13.75u l=13.75u

* RESET
xmron outp rstd outn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrop outp rstdb outn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmri sump rstd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRING
xcw1 topp vss cparasitic c=10f
xcw2 topn vss cparasitic c=10f
xcw3 sump vss cparasitic c=10f
xcw4 sumn vss cparasitic c=10f
xcw5 outp vss cparasitic c=10f
xcw6 outn vss cparasitic c=10f
xcw7 p2d vss cparasitic c=10f
xcw8 p1d vss cparasitic c=10f
.ends integrator1_network
