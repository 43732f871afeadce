ota1 loop gain in the integration and hold phases
.include ../design/bias.sp
.include ../design/ota1.sp

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref ib 0 10u
xbias vdd ib vbp bias

* REFERENCES AND INPUT
vvcm_s vcm_s 0 0.6
rvcm_s vcm_s vcm 50
vvcmx_s vcmx_s 0 0.3
rvcmx_s vcmx_s vcmx 50
vvrefp_s vrefp_s 0 0.8
rvrefp_s vrefp_s vrefp 50
vvrefn_s vrefn_s 0 0.4
rvrefn_s vrefn_s vrefn 50
vup_s up_s 0 0.6
rup_s up_s up 200
vun_s un_s 0 0.6
run_s un_s un 200

* PHASE LEVELS
* Network switches are held at the levels of one phase; .control sets them per state.
vp1_s p1_s 0 dc 0
rp1_s p1_s p1 50
vp1b_s p1b_s 0 dc {vdd}
rp1b_s p1b_s p1b 50
vp1d_s p1d_s 0 dc 0
rp1d_s p1d_s p1d 50
vp1db_s p1db_s 0 dc {vdd}
rp1db_s p1db_s p1db 50
vp2_s p2_s 0 dc {vdd}
rp2_s p2_s p2 50
vp2b_s p2b_s 0 dc 0
rp2b_s p2b_s p2b 50
vp2d_s p2d_s 0 dc {vdd}
rp2d_s p2d_s p2d 50
vp2db_s p2db_s 0 dc 0
rp2db_s p2db_s p2db 50
vrstd_s rstd_s 0 dc 0
rrstd_s rstd_s rstd 50
vrstdb_s rstdb_s 0 dc {vdd}
rrstdb_s rstdb_s rstdb 50
vhi_s hi_s 0 dc {vdd}
rhi_s hi_s hi 50
vlo_s lo_s 0 dc 0
rlo_s lo_s lo 50

* OTA CMFB CLOCKS
* Clocked in the transient that finds the CMFB levels, held at the phase levels in AC.
vcp1_s cp1_s 0 dc 0 pulse(0 {vdd} 0 0.2n 0.2n 73.9n 156.25n)
rcp1_s cp1_s cp1 50
vcp1b_s cp1b_s 0 dc {vdd} pulse({vdd} 0 0 0.2n 0.2n 73.9n 156.25n)
rcp1b_s cp1b_s cp1b 50
vcp2_s cp2_s 0 dc {vdd} pulse(0 {vdd} 78.1n 0.2n 0.2n 73.9n 156.25n)
rcp2_s cp2_s cp2 50
vcp2b_s cp2b_s 0 dc 0 pulse({vdd} 0 78.1n 0.2n 0.2n 73.9n 156.25n)
rcp2b_s cp2b_s cp2b 50

* AMPLIFIER
xota vdd 0 ainp ainn oap oan vcm vbp cp1 cp1b cp2 cp2b ota1

* LOOP PROBES
vtp op oap dc 0 ac 0
itp 0 op dc 0 ac 0
vtn on oan dc 0 ac 0
itn 0 on dc 0 ac 0
cgp oap 0 1e-18
cgn oan 0 1e-18

* DC PATHS FOR CAPACITIVE NODES
* The inputs, g1 and cmfb see only capacitors and about 0.3 nS of gate leakage, so a 1 Tohm
* hold alone leaves them where leakage puts them, and a held cmfb or g1 leaves the common mode
* open at DC with a gain near 1000. Each node therefore gets the DC condition that its
* switches enforce, through 1e14 H chokes that are open above 1 mHz and add no noise:
* inputs at vcmx, g1 at the mean of xa and xb, outputs at cmfb + vcm - vbp. The series
* resistors open these paths for the clocked transient.
rhp ainp vcmx 1e12 noisy=0
rhn ainn vcmx 1e12 noisy=0
lhp ainp vcmx 1e14
lhn ainn vcmx 1e14
lga xota.xa lga 1e14
rga lga xota.g1 1e-3
lgb xota.xb lgb 1e14
rgb lgb xota.g1 1e-3
ecm cmk xota.cmfb vcm vbp 1
lcp oap lcp 1e14
rcp lcp cmk 1e-3
lcn oan lcn 1e14
rcn lcn cmk 1e-3
* forcing path of the common-mode return ratio, open except in those runs
rhc xota.cmfb hcm 1e15 noisy=0
vhc hcm 0 dc 0.6 ac 0

* INTEGRATOR NETWORK
* p side
xmt1p tpp p1 vcmx 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmt2p tpp p2 ainn 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xcsp1 tpp bp1 cap_cmim w=13.75u l=13.75u
xmip1n bp1 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip1p bp1 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp1 bp1 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp1 bp1 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp2 tpp bp2 cap_cmim w=13.75u l=13.75u
xmip2n bp2 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip2p bp2 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp2 bp2 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp2 bp2 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp3 tpp bp3 cap_cmim w=13.75u l=13.75u
xmip3n bp3 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip3p bp3 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp3 bp3 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp3 bp3 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp4 tpp bp4 cap_cmim w=13.75u l=13.75u
xmip4n bp4 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip4p bp4 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp4 bp4 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp4 bp4 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp5 tpp bp5 cap_cmim w=13.75u l=13.75u
xmip5n bp5 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip5p bp5 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp5 bp5 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp5 bp5 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp6 tpp bp6 cap_cmim w=13.75u l=13.75u
xmip6n bp6 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip6p bp6 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp6 bp6 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp6 bp6 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsp7 tpp bp7 cap_cmim w=13.75u l=13.75u
xmip7n bp7 p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip7p bp7 p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpp7 bp7 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnp7 bp7 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcip1 ainn op cap_cmim w=13.75u l=13.75u
xcip2 ainn op cap_cmim w=13.75u l=13.75u
xcip3 ainn op cap_cmim w=13.75u l=13.75u
xcip4 ainn op cap_cmim w=13.75u l=13.75u
xcip5 ainn op cap_cmim w=13.75u l=13.75u
xcip6 ainn op cap_cmim w=13.75u l=13.75u
xcip7 ainn op cap_cmim w=13.75u l=13.75u
xcwp1 tpp 0 cparasitic c=10f
xcwp2 ainn 0 cparasitic c=10f
xcwp3 op 0 cparasitic c=10f
* n side
xmt1n tpn p1 vcmx 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmt2n tpn p2 ainp 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xcsn1 tpn bn1 cap_cmim w=13.75u l=13.75u
xmin1n bn1 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin1p bn1 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn1 bn1 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn1 bn1 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn2 tpn bn2 cap_cmim w=13.75u l=13.75u
xmin2n bn2 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin2p bn2 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn2 bn2 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn2 bn2 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn3 tpn bn3 cap_cmim w=13.75u l=13.75u
xmin3n bn3 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin3p bn3 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn3 bn3 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn3 bn3 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn4 tpn bn4 cap_cmim w=13.75u l=13.75u
xmin4n bn4 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin4p bn4 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn4 bn4 hi vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn4 bn4 p2d vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn5 tpn bn5 cap_cmim w=13.75u l=13.75u
xmin5n bn5 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin5p bn5 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn5 bn5 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn5 bn5 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn6 tpn bn6 cap_cmim w=13.75u l=13.75u
xmin6n bn6 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin6p bn6 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn6 bn6 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn6 bn6 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcsn7 tpn bn7 cap_cmim w=13.75u l=13.75u
xmin7n bn7 p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin7p bn7 p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrpn7 bn7 p2db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmrnn7 bn7 lo vrefn 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xcin1 ainp on cap_cmim w=13.75u l=13.75u
xcin2 ainp on cap_cmim w=13.75u l=13.75u
xcin3 ainp on cap_cmim w=13.75u l=13.75u
xcin4 ainp on cap_cmim w=13.75u l=13.75u
xcin5 ainp on cap_cmim w=13.75u l=13.75u
xcin6 ainp on cap_cmim w=13.75u l=13.75u
xcin7 ainp on cap_cmim w=13.75u l=13.75u
xcwn1 tpn 0 cparasitic c=10f
xcwn2 ainp 0 cparasitic c=10f
xcwn3 on 0 cparasitic c=10f
* reset switches, off
xmron op rstd on 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrop op rstdb on vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmri ainp rstd ainn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NEXT STAGE LOADS
* integrator2 input, p side
xml1pn op p1d c2bp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1pp op p1db c2bp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2pn c2bp p2d vcm 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2pp c2bp p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2p1 c2tp c2bp cap_cmim w=9.08u l=9.08u
xc2p2 c2tp c2bp cap_cmim w=9.08u l=9.08u
xc2p3 c2tp c2bp cap_cmim w=9.08u l=9.08u
xc2p4 c2tp c2bp cap_cmim w=9.08u l=9.08u
xml3p c2tp p1 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml4p c2tp p2 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* summer, p side
xml5pn op p1d s1bp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml5pp op p1db s1bp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs1p ssp s1bp cap_cmim w=18.2u l=18.2u
xcsup ssp up cap_cmim w=12.86u l=12.86u
xcs2p ssp vcm cap_cmim w=9.08u l=9.08u
xcwsp ssp 0 cparasitic c=60f
rssp ssp vcm 1e12 noisy=0
* integrator2 input, n side
xml1nn on p1d c2bn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1np on p1db c2bn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2nn c2bn p2d vcm 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2np c2bn p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2n1 c2tn c2bn cap_cmim w=9.08u l=9.08u
xc2n2 c2tn c2bn cap_cmim w=9.08u l=9.08u
xc2n3 c2tn c2bn cap_cmim w=9.08u l=9.08u
xc2n4 c2tn c2bn cap_cmim w=9.08u l=9.08u
xml3n c2tn p1 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml4n c2tn p2 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* summer, n side
xml5nn on p1d s1bn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml5np on p1db s1bn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs1n ssn s1bn cap_cmim w=18.2u l=18.2u
xcsun ssn un cap_cmim w=12.86u l=12.86u
xcs2n ssn vcm cap_cmim w=9.08u l=9.08u
xcwsn ssn 0 cparasitic c=60f
rssn ssn vcm 1e12 noisy=0

.control
* CLOCKED CHECK OF THE CMFB LEVEL
* The switches alone set g1 and cmfb here; the inputs are held at vcmx. The chokes are made
* small for the transient, because 1e14 H ruins its matrix.
alter rga = 1e15
alter rgb = 1e15
alter rcp = 1e15
alter rcn = 1e15
alter rhp = 1e-3
alter rhn = 1e-3
alter lga = 1e-9
alter lgb = 1e-9
alter lcp = 1e-9
alter lcn = 1e-9
alter lhp = 1e-9
alter lhn = 1e-9
tran 0.5n 6u
let nend = length(v(oap)) - 1
let cmfb_tran = v(xota.cmfb)[nend]
let ocm_tran = (v(oap)[nend] + v(oan)[nend])/2
echo "cmfb_tran_v = $&cmfb_tran"
echo "output_cm_tran_v = $&ocm_tran"
alter rga = 1e-3
alter rgb = 1e-3
alter rcp = 1e-3
alter rcn = 1e-3
alter rhp = 1e12
alter rhn = 1e12
alter lga = 1e14
alter lgb = 1e14
alter lcp = 1e14
alter lcn = 1e14
alter lhp = 1e14
alter lhn = 1e14

* OPERATING POINT
op
let input_cm = (v(ainp) + v(ainn))/2
let output_cm = (v(oap) + v(oan))/2
let cmfb_op = v(xota.cmfb)
let ota_ua = -i(vsup)*1e6 - 10
echo "input_cm_v = $&input_cm"
echo "output_cm_v = $&output_cm"
echo "cmfb_op_v = $&cmfb_op"
echo "ota_current_ua = $&ota_ua"
alter vhc dc = cmfb_op

* INTEGRATION PHASE, DIFFERENTIAL
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 40 1 10g
let tv = -(v(oap) - v(oan))/(v(op) - v(on))
let vo = v(oap) - v(oan)
let vi = v(ainp) - v(ainn)
let io = i(vtp) - i(vtn)
set pv = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 40 1 10g
let ia = i(vtp) - i(vtn)
let ti = ia/(2 - ia)
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
* open-circuit gain from both runs, vo = A vi - Z io
let vo2 = v(oap) - v(oan)
let vi2 = v(ainp) - v(ainn)
let gain = ({$pv}.vo*ia - vo2*{$pv}.io)/({$pv}.vi*ia - vi2*{$pv}.io)
let gmag = mag(gain)
let gain_db = db(gmag[0])
meas ac gbw when gmag=1 fall=1
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc - 360*floor((phc + 180)/360)
let fc_mhz = fc/1e6
let gbw_mhz = gbw/1e6
echo "dc_gain_db = $&gain_db"
echo "unloaded_ugf_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&pm"
echo "loop_ugf_mhz = $&fc_mhz"
alter itp acmag = 0
alter itn acmag = 0

* INTEGRATION PHASE, COMMON MODE
* vhc forces the CMFB node. T = i(normal)/i(outputs grounded) - 1 is the return ratio of that
* node, exact while every other element on it is passive or a gate.
alter rhc = 1e-3
alter vhc acmag = 1
ac dec 40 1 10g
let inorm = i(vhc)
set pn = $curplot
alter cgp = 1
alter cgn = 1
ac dec 40 1 10g
let tc = {$pn}.inorm/i(vhc) - 1
let tcmag = mag(tc)
let tcph = cph(tc)*180/pi
meas ac fcc when tcmag=1 fall=1
meas ac phcc find tcph at=fcc
let cmpm2 = 180 + phcc - 360*floor((phcc + 180)/360)
let fcc_mhz = fcc/1e6
set pc2 = $curplot
echo "cm_pm_integration_deg = $&cmpm2"
echo "cm_ugf_mhz = $&fcc_mhz"
alter cgp = 1e-18
alter cgn = 1e-18
alter vhc acmag = 0
alter rhc = 1e15

* HOLD PHASE LEVELS
alter vp1_s dc = @vsup[dc]
alter vp1b_s dc = 0
alter vp1d_s dc = @vsup[dc]
alter vp1db_s dc = 0
alter vp2_s dc = 0
alter vp2b_s dc = @vsup[dc]
alter vp2d_s dc = 0
alter vp2db_s dc = @vsup[dc]
alter vcp1_s dc = @vsup[dc]
alter vcp1b_s dc = 0
alter vcp2_s dc = 0
alter vcp2b_s dc = @vsup[dc]
op
let cmfb_op = v(xota.cmfb)
alter vhc dc = cmfb_op

* HOLD PHASE, DIFFERENTIAL
alter vtp acmag = 1
alter vtn acmag = 1
ac dec 40 1 10g
let tv = -(v(oap) - v(oan))/(v(op) - v(on))
set pv = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
ac dec 40 1 10g
let ia = i(vtp) - i(vtn)
let ti = ia/(2 - ia)
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac fh when tmag=1 fall=1
meas ac phh find tph at=fh
let hpm = 180 + phh - 360*floor((phh + 180)/360)
let fh_mhz = fh/1e6
echo "hold_phase_margin_deg = $&hpm"
echo "hold_ugf_mhz = $&fh_mhz"
alter itp acmag = 0
alter itn acmag = 0

* HOLD PHASE, COMMON MODE
alter rhc = 1e-3
alter vhc acmag = 1
ac dec 40 1 10g
let inorm = i(vhc)
set pn = $curplot
alter cgp = 1
alter cgn = 1
ac dec 40 1 10g
let tc = {$pn}.inorm/i(vhc) - 1
let tcmag = mag(tc)
let tcph = cph(tc)*180/pi
meas ac fch when tcmag=1 fall=1
meas ac phch find tcph at=fch
let cmpm1 = 180 + phch - 360*floor((phch + 180)/360)
echo "cm_pm_hold_deg = $&cmpm1"
let cmpm = min({$pc2}.cmpm2, cmpm1)
echo "cm_phase_margin_deg = $&cmpm"
.endc
.end

