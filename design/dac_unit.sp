.subckt dac_unit vdd vss top in vrefp vrefn p1d p1db p2d sel gp gtwin

* UNIT CAPACITOR
xcs top bottom cap_cmim w=13.75u l=13.75u ; 286 fF unit

* INPUT SWITCH
xmin bottom p1d in vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mid-rail, 8.1 kohm worst
xmip bottom p1db in vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE SWITCHES
xmrp bottom gp vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; 2.2 kohm at 0.8 V
xmrn bottom gn vrefn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; L 0.5u for VT at 0.4 V, 1.4 kohm

* GATING
* gp is low while p2d and sel are high. The vrefn switch is driven from gtwin, the gp of the
* unit on the other side, whose select is the complement of sel, so the two units share one
* NAND each and the array keeps a single gate per select and side.
xmgan1 gp p2d gx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgan2 gx sel vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgap1 gp p2d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgap2 gp sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgin gn gtwin vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgip gn gtwin vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_unit
