.subckt integrator2_network vdd vss inp inn vcm vcmx p1 p1d p1db p2 p2d p2db rstd rstdb sump sumn outp outn

* SAMPLING, P SIDE
xmt1p topp p1 vcmx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.1 kohm
xmt2p topp p2 sumn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsp0 topp bp cap_cmim w=9.08u l=9.08u ; Cs2 as 4 units of 125 fF
xcsp1 topp bp cap_cmim w=9.08u l=9.08u
xcsp2 topp bp cap_cmim w=9.08u l=9.08u
xcsp3 topp bp cap_cmim w=9.08u l=9.08u
xmipn bp p1d inp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mid-rail, 4 ns with Cs2
xmipp bp p1db inp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpn bp p2d vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvpp bp p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcip0 sumn outp cap_cmim w=9.08u l=9.08u ; Cint2 as 2 units, a2 = 2
xcip1 sumn outp cap_cmim w=9.08u l=9.08u

* SAMPLING, N SIDE
xmt1n topn p1 vcmx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2n topn p2 sump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsn0 topn bn cap_cmim w=9.08u l=9.08u
xcsn1 topn bn cap_cmim w=9.08u l=9.08u
xcsn2 topn bn cap_cmim w=9.08u l=9.08u
xcsn3 topn bn cap_cmim w=9.08u l=9.08u
xminn bn p1d inn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminp bn p1db inn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvnn bn p2d vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvnp bn p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcin0 sump outn cap_cmim w=9.08u l=9.08u
xcin1 sump outn cap_cmim w=9.08u l=9.08u

* RESET
xmron outp rstd outn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrop outp rstdb outn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmri sump rstd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRING
xcw1 topp vss cparasitic c=5f
xcw2 topn vss cparasitic c=5f
xcw3 sump vss cparasitic c=5f
xcw4 sumn vss cparasitic c=5f
xcw5 outp vss cparasitic c=10f
xcw6 outn vss cparasitic c=10f
.ends integrator2_network
