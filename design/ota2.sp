.subckt ota2 vdd vss inp inn outp outn vcm vbp p1 p1b p2 p2b

* INPUT STAGE
xm5 tail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; 20 uA tail, 2x the bias diode
xm1 xa inp tail tail sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u ; half of ota1, noise is shaped by integrator 1
xm2 xb inn tail tail sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xm3 xa g1 vss vss sg13_lv_nmos w=12u l=3u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u ; long L for gain
xm4 xb g1 vss vss sg13_lv_nmos w=12u l=3u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xm12 xa xb vss vss sg13_lv_nmos w=0.25u l=3u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; cross pair, a 1/48 copy of xm3, cancels about half of the gds at xa
xm13 xb xa vss vss sg13_lv_nmos w=0.25u l=3u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* OUTPUT STAGE
xm6 outp xa vss vss sg13_lv_nmos w=18u l=1.5u ng=6 as=4.08p ad=3.06p ps=26.72u pd=20.04u ; current set by xm3 through the g1 loop
xm7 outn xb vss vss sg13_lv_nmos w=18u l=1.5u ng=6 as=4.08p ad=3.06p ps=26.72u pd=20.04u
xm8 outp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; fixed half of the load
xm9 outn vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xm10 outp cmfb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; CMFB half of the load
xm11 outn cmfb vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* MILLER COMPENSATION
xrzp xa zp vss rppd w=1u l=24u b=0 ; p side nulling resistor, 6.2 kohm
xccp zp outp cap_cmim w=14.09u l=14.09u ; p side Miller capacitor, 300 fF
xrzn xb zn vss rppd w=1u l=24u b=0 ; n side nulling resistor
xccn zn outn cap_cmim w=14.09u l=14.09u ; n side Miller capacitor

* FIRST STAGE COMMON MODE
xcs1p xa g1 cap_cmim w=5.72u l=5.72u ; holds g1 at the mean of xa and xb
xcs1n xb g1 cap_cmim w=5.72u l=5.72u
xcr1p r1p g1 cap_cmim w=2.53u l=2.53u ; switched refresh, about 16 Mohm
xcr1n r1n g1 cap_cmim w=2.53u l=2.53u
xms1pn r1p p2 xa vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mid-rail, L 0.5u
xms1pp r1p p2b xa vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2pn r1p p1 g1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2pp r1p p1b g1 vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1nn r1n p2 xb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1np r1n p2b xb vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2nn r1n p1 g1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2np r1n p1b g1 vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB REFERENCE
* Two fingers of xm6 and one each of xm8 and xm10, the output stage's ratio, with the same gate
* voltages, carry a third of one side's current; the CMFB half of the load is diode-connected, so
* cref is the gate voltage that xm10 needs to balance xm6 against xm8. The switched-capacitor CMFB
* uses cref in place of vbp, which left the outputs 27 to 79 mV above vcm when xm6 did not carry the
* current of its design; with cref they sit 10 mV below to 33 mV above it (ota2_loop at the four
* corners, schematic). The replica's drains stand at the diode voltage, not at vcm, which leaves that rest.
xm6r cref g1 vss vss sg13_lv_nmos w=6u l=1.5u ng=2 as=1.53p ad=1.02p ps=10.02u pd=6.68u ; two fingers of xm6, 10 uA
xm8r cref vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of xm8
xm10r cref cref vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of xm10, diode
xcref cref vdd cap_cmim w=11.5u l=11.5u ; 200 fF, holds cref against the CMFB switches' charge

* OUTPUT COMMON MODE
xcsp outp cmfb cap_cmim w=5.72u l=5.72u
xcsn outn cmfb cap_cmim w=5.72u l=5.72u
xcrp rap rbp cap_cmim w=4.03u l=4.03u
xcrn ran rbn cap_cmim w=4.03u l=4.03u
xms3pn rap p2 outp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3pp rap p2b outp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4pn rbp p2 cmfb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4pp rbp p2b cmfb vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5pn rap p1 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5pp rap p1b vcm vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms6pn rbp p1 cref vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms6pp rbp p1b cref vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3nn ran p2 outn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3np ran p2b outn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms4nn rbn p2 cmfb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4np rbn p2b cmfb vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms5nn ran p1 vcm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5np ran p1b vcm vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms6nn rbn p1 cref vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms6np rbn p1b cref vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
xcw1 xa vss cparasitic c=5f
xcw2 xb vss cparasitic c=5f
xcw3 outp vss cparasitic c=5f
xcw4 outn vss cparasitic c=5f
xcw5 tail vss cparasitic c=3f
xcw6 g1 vss cparasitic c=3f
xcw7 cmfb vss cparasitic c=3f
xcw8 cref vss cparasitic c=3f
.ends ota2
