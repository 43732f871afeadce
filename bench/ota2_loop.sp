ota2 loop gain in the integration and hold phases
.include ../design/bias.sp
.include ../design/ota2.sp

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
rup_s up_s up 50
vun_s un_s 0 0.6
run_s un_s un 50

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
xota vdd 0 ainp ainn oap oan vcm vbp cp1 cp1b cp2 cp2b ota2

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
xmt1p tpp p1 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2p tpp p2 ainn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsp1 tpp bp cap_cmim w=9.08u l=9.08u
xcsp2 tpp bp cap_cmim w=9.08u l=9.08u
xcsp3 tpp bp cap_cmim w=9.08u l=9.08u
xcsp4 tpp bp cap_cmim w=9.08u l=9.08u
xmipn bp p1d up 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmipp bp p1db up vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpn bp p2d vcm 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvpp bp p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcip1 ainn op cap_cmim w=9.08u l=9.08u
xcip2 ainn op cap_cmim w=9.08u l=9.08u
xcwp1 tpp 0 cparasitic c=5f
xcwp2 ainn 0 cparasitic c=5f
xcwp3 op 0 cparasitic c=10f
* n side
xmt1n tpn p1 vcmx 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2n tpn p2 ainp 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsn1 tpn bn cap_cmim w=9.08u l=9.08u
xcsn2 tpn bn cap_cmim w=9.08u l=9.08u
xcsn3 tpn bn cap_cmim w=9.08u l=9.08u
xcsn4 tpn bn cap_cmim w=9.08u l=9.08u
xminn bn p1d un 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminp bn p1db un vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvnn bn p2d vcm 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvnp bn p2db vcm vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcin1 ainp on cap_cmim w=9.08u l=9.08u
xcin2 ainp on cap_cmim w=9.08u l=9.08u
xcwn1 tpn 0 cparasitic c=5f
xcwn2 ainp 0 cparasitic c=5f
xcwn3 on 0 cparasitic c=10f
* reset switches, off
xmron op rstd on 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrop op rstdb on vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmri ainp rstd ainn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NEXT STAGE LOAD
* summer, p side
xml5pn op p1d s2bp 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml5pp op p1db s2bp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2p ssp s2bp cap_cmim w=9.08u l=9.08u
xcsup ssp up cap_cmim w=12.86u l=12.86u
xcs1p ssp vcm cap_cmim w=18.2u l=18.2u
xcwsp ssp 0 cparasitic c=60f
rssp ssp vcm 1e12 noisy=0
* summer, n side
xml5nn on p1d s2bn 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml5np on p1db s2bn vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs2n ssn s2bn cap_cmim w=9.08u l=9.08u
xcsun ssn un cap_cmim w=12.86u l=12.86u
xcs1n ssn vcm cap_cmim w=18.2u l=18.2u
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

