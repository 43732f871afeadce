.subckt ota1 vdd vss inp inn outp outn vcm vbp p1 p1b p2 p2b

* INPUT STAGE
xm5 tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u ; 40 uA tail, 4x the bias diode
xm1 xa inp tail tail sg13_lv_pmos w=40u l=1u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u ; wide for 1/f noise, bulk on the tail for headroom
xm2 xb inn tail tail sg13_lv_pmos w=40u l=1u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u
xm3 xa g1 vss vss sg13_lv_nmos w=12u l=3u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u ; long L for gain and low 1/f noise
xm4 xb g1 vss vss sg13_lv_nmos w=12u l=3u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xm12 xa xb vss vss sg13_lv_nmos w=0.25u l=3u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; cross pair, a 1/48 copy of xm3, cancels about half of the gds at xa
xm13 xb xa vss vss sg13_lv_nmos w=0.25u l=3u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* OUTPUT STAGE
xm6 outp xa vss vss sg13_lv_nmos w=21u l=1.5u ng=7 as=4.08p ad=4.08p ps=26.72u pd=26.72u ; current set by xm3 through the g1 loop
xm7 outn xb vss vss sg13_lv_nmos w=21u l=1.5u ng=7 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xm8 outp vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; fixed half of the load
xm9 outn vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xm10 outp cmfb vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; CMFB half of the load
xm11 outn cmfb vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* MILLER COMPENSATION
xrzp xa zp vss rppd w=1u l=24u b=0 ; p side nulling resistor, 6.2 kohm
xccp zp outp cap_cmim w=18.2u l=18.2u ; p side Miller capacitor, 500 fF
xrzn xb zn vss rppd w=1u l=24u b=0 ; n side nulling resistor
xccn zn outn cap_cmim w=18.2u l=18.2u ; n side Miller capacitor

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
* One finger of each output-stage device, with the same gate voltages, carries a seventh of
* one side's current; the CMFB half of the load is diode-connected, so cref is the gate voltage
* that xm10 needs to balance xm6 against xm8. The switched-capacitor CMFB uses cref in place of vbp,
* which left the outputs 25 to 66 mV above vcm when xm6 did not carry the current of its design;
* with cref they sit 9 mV below to 22 mV above it (ota1_loop at the four corners, schematic). The
* replica's drains stand at the diode voltage, not at vcm, which leaves that rest.
xm6r cref g1 vss vss sg13_lv_nmos w=3u l=1.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one finger of xm6, 10 uA
xm8r cref vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of xm8
xm10r cref cref vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of xm10, diode
xcref cref vdd cap_cmim w=11.5u l=11.5u ; 200 fF, holds cref against the CMFB switches' charge

* OUTPUT COMMON MODE
xcsp outp cmfb cap_cmim w=8.11u l=8.11u
xcsn outn cmfb cap_cmim w=8.11u l=8.11u
xcrp rap rbp cap_cmim w=5.72u l=5.72u
xcrn ran rbn cap_cmim w=5.72u l=5.72u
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
xcw3 outp vss cparasitic c=10f
xcw4 outn vss cparasitic c=10f
xcw5 tail vss cparasitic c=5f
xcw6 g1 vss cparasitic c=3f
xcw7 cmfb vss cparasitic c=3f
xcw8 cref vss cparasitic c=3f
.ends ota1
