.subckt bias vdd ibias vbp
xm1 ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; unit of every OTA mirror, 2u per 5 uA
xr1 ibias vbp vdd rppd w=0.5u l=38u b=0 ; 20 kohm over an n-well on vdd, the cell has no ground pin
xc1 vbp vdd cap_cmim w=25.8u l=25.8u ; 1 pF, filters diode noise and switch kickback on vbp
xcw1 vbp vdd cparasitic c=20f
.ends bias
