ota1 loop gain in the integration and hold phases
.include ../design/bias.sp
.include ../design/ota1.sp
.include ../design/integrator1_network.sp
.include ../design/integrator2_network.sp
.include ../design/summer.sp

* SOLVER
* Every operating point goes to gmin stepping at once. A plain Newton start first, as ngspice
* does by default, left gmin and source stepping stranded for some mismatch samples, and the
* solve fell back to a transient (16 of 21 offsets of one ss_cold sample did).
.option noopiter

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
vp1d_s p1d_s 0 dc 0
rp1d_s p1d_s p1d 50
vp1db_s p1db_s 0 dc {vdd}
rp1db_s p1db_s p1db 50
vp2_s p2_s 0 dc {vdd}
rp2_s p2_s p2 50
vp2d_s p2d_s 0 dc {vdd}
rp2d_s p2d_s p2d 50
vp2db_s p2db_s 0 dc 0
rp2db_s p2db_s p2db 50
vp2r_s p2r_s 0 dc {vdd}
rp2r_s p2r_s p2r 50
vp2rb_s p2rb_s 0 dc 0
rp2rb_s p2rb_s p2rb 50
vrstd_s rstd_s 0 dc 0
rrstd_s rstd_s rstd 50
vrstdb_s rstdb_s 0 dc {vdd}
rrstdb_s rstdb_s rstdb 50

* DAC SELECTS
* Four units of the p side on vrefp, three on vrefn, as the old fixed gates had them.
vsel0 sel0 0 dc {vdd}
vsel1 sel1 0 dc {vdd}
vsel2 sel2 0 dc {vdd}
vsel3 sel3 0 dc {vdd}
vsel4 sel4 0 dc 0
vsel5 sel5 0 dc 0
vsel6 sel6 0 dc 0

* OTA CMFB CLOCKS
* Clocked in the transient that finds the CMFB levels, held at the phase levels in AC.
* The transient starts in phase 2, the state of the first operating point. Started with both
* phases low, the CMFB capacitors float at its operating point and ngspice falls back to a
* transient solve.
vcp1_s cp1_s 0 dc 0 pulse(0 {vdd} 78.1n 0.2n 0.2n 73.9n 156.25n)
rcp1_s cp1_s cp1 50
vcp1b_s cp1b_s 0 dc {vdd} pulse({vdd} 0 78.1n 0.2n 0.2n 73.9n 156.25n)
rcp1b_s cp1b_s cp1b 50
vcp2_s cp2_s 0 dc {vdd} pulse({vdd} 0 74n 0.2n 0.2n 81.85n 156.25n)
rcp2_s cp2_s cp2 50
vcp2b_s cp2b_s 0 dc 0 pulse(0 {vdd} 74n 0.2n 0.2n 81.85n 156.25n)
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

* INTEGRATOR NETWORK
xnetwork vdd 0 up un vrefp vrefn vcmx p1 p1d p1db p2 p2d rstd rstdb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 ainp ainn op on integrator1_network

* NEXT STAGE LOADS
* Integrator 2 samples x1 onto its network, whose amplifier is taken as ideal: its summing
* nodes sit on vcmx and its outputs on vcm. x2 at the summer is held at vcm for the same reason.
xload2 vdd 0 op on vcm vcmx p1 p1d p1db p2 p2d p2db rstd rstdb sum2p sum2n out2p out2n integrator2_network
vsum2p vcmx sum2p dc 0
vsum2n vcmx sum2n dc 0
vout2p vcm out2p dc 0
vout2n vcm out2n dc 0
xsummer vdd 0 up un op on vcm vcm vcm p1d p1db p2r p2rb sp sn summer
rsp sp vcm 1e12 noisy=0
rsn sn vcm 1e12 noisy=0

* DC PATHS FOR CAPACITIVE NODES
* The inputs, g1 and cmfb see only capacitors and about 0.3 nS of gate leakage, so a 1 Tohm
* hold alone leaves them where leakage puts them, and a held cmfb or g1 leaves the common mode
* open at DC with a gain near 1000. Each node therefore gets the DC condition that its
* switches enforce, through 1e14 H chokes that are open above 1 mHz and add no noise:
* inputs at vcmx, g1 at the mean of xa and xb, outputs at cmfb + vcm - cref. The sources vga,
* vgb and vcmo add the offsets that the clocked transient shows across the switched
* capacitors, so the operating point lands on the clocked levels. The summing node of the
* summer floats in phase 1 and gets its reset level the same way.
rhp ainp fbp 1e12 noisy=0
rhn ainn fbn 1e12 noisy=0
lhp ainp lhp 1e14
rhq lhp vcmx 1e-3
lhn ainn lhn 1e14
rhr lhn vcmx 1e-3
lga xota.xa lga 1e14
rga lga gta 1e-3
vga gta xota.g1 dc 0
lgb xota.xb lgb 1e14
rgb lgb gtb 1e-3
vgb gtb xota.g1 dc 0
ecm cmk xota.cmfb vcm xota.cref 1
vcmo cmo cmk dc 0
lcp oap lcp 1e14
rcp lcp cmo 1e-3
lcn oan lcn 1e14
rcn lcn cmo 1e-3
lsp sp vcm 1e14
lsn sn vcm 1e14
* forcing path of the common-mode return ratio, open except in those runs
* The path is switched by chc alone, so that every operating point solves the same circuit.
* Switching rhc between 1e15 and 1e-3 changed the DC matrix, and that operating point failed
* for some mismatch samples at ss_cold.
rhc xota.cmfb hcr 1e-3 noisy=0
chc hcr hcm 1e-21
vhc hcm 0 dc 0 ac 0

* TRANSIENT START
* The chokes are opened for the clocked transient, so its own operating point would leave
* g1 and cmfb on capacitors alone and fall back to a transient solve. The noiseless ties
* below hold them at the DC conditions above while ven is high, at the operating point and
* for the first 2 ns, and a weak differential feedback (vtfb) keeps the outputs out of
* the rails against the input offset under mismatch. .control sets both controls to zero
* after the transient, which removes every term of these sources from the later analyses.
ven en 0 dc 1 pwl(0 1 2n 1 3n 0)
vtfb tfb 0 dc 1
btg 0 xota.g1 i = v(en)*(0.5*(v(xota.xa) + v(xota.xb)) - v(xota.g1))
btc 0 xota.cmfb i = v(en)*(0.5*(v(oap) + v(oan)) - v(vcm) + v(xota.cref) - v(xota.cmfb))
bfp fbp 0 v = v(vcmx) - 0.05*v(tfb)*(v(oap) - v(oan))
bfn fbn 0 v = v(vcmx) + 0.05*v(tfb)*(v(oap) - v(oan))

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
* CLOCKED LEVELS
* The OTA's CMFB switches are clocked, the network is held in phase 2 and the inputs are
* driven from the feedback nodes. The chokes are made small and their paths opened by 1 Tohm
* for the transient, because 1e14 H ruins its matrix and 1e15 ohm leaves the sources in the
* paths below the pivot tolerance.
alter rga = 1e12
alter rgb = 1e12
alter rcp = 1e12
alter rcn = 1e12
alter rhq = 1e12
alter rhr = 1e12
alter rhp = 1e-3
alter rhn = 1e-3
alter lga = 1e-9
alter lgb = 1e-9
alter lcp = 1e-9
alter lcn = 1e-9
alter lhp = 1e-9
alter lhn = 1e-9
alter lsp = 1e-9
alter lsn = 1e-9
tran 0.5n 5.94u
* end of a CMFB phase 2, then of the phase 1 that follows
meas tran inp_int find v(ainp) at=5853n
meas tran inn_int find v(ainn) at=5853n
meas tran oap_int find v(oap) at=5853n
meas tran oan_int find v(oan) at=5853n
meas tran cmfb_int find v(xota.cmfb) at=5853n
meas tran g1_int find v(xota.g1) at=5853n
meas tran xa_int find v(xota.xa) at=5853n
meas tran xb_int find v(xota.xb) at=5853n
meas tran inp_hold find v(ainp) at=5931n
meas tran inn_hold find v(ainn) at=5931n
meas tran oap_hold find v(oap) at=5931n
meas tran oan_hold find v(oan) at=5931n
meas tran cmfb_hold find v(xota.cmfb) at=5931n
meas tran g1_hold find v(xota.g1) at=5931n
meas tran xa_hold find v(xota.xa) at=5931n
meas tran xb_hold find v(xota.xb) at=5931n
let vnend = length(v(xota.cref)) - 1
let cmref = v(vcm)[vnend] - v(xota.cref)[vnend]
let g1_offset_int = 0.5*(xa_int + xb_int) - g1_int
let out_offset_int = 0.5*(oap_int + oan_int) - cmfb_int - cmref
let g1_offset_hold = 0.5*(xa_hold + xb_hold) - g1_hold
let out_offset_hold = 0.5*(oap_hold + oan_hold) - cmfb_hold - cmref
let tran_output_diff_mv = 1e3*(oap_int - oan_int)
let cmfb_tran_v = cmfb_int
let output_cm_tran_v = 0.5*(oap_int + oan_int)
echo "cmfb_tran_v = $&cmfb_tran_v"
echo "output_cm_tran_v = $&output_cm_tran_v"
echo "tran_output_diff_mv = $&tran_output_diff_mv"
set ptran = $curplot
set g1_offset_int = $&g1_offset_int
set out_offset_int = $&out_offset_int
set g1_offset_hold = $&g1_offset_hold
set out_offset_hold = $&out_offset_hold

* OPERATING POINT, INTEGRATION PHASE
* reset brings back the deck's own values, the AC ones, so every operating point is solved
* from the same start whatever ran before it.
reset
alter ven dc = 0
alter vtfb dc = 0
alter vga dc = $g1_offset_int
alter vgb dc = $g1_offset_int
alter vcmo dc = $out_offset_int
op
let input_cm = (v(ainp) + v(ainn))/2
let output_cm = (v(oap) + v(oan))/2
let cmfb_op = v(xota.cmfb)
let ota_ua = -i(vsup)*1e6 - 10
let dev_inp = 1e3*abs(v(ainp) - {$ptran}.inp_int)
let dev_inn = 1e3*abs(v(ainn) - {$ptran}.inn_int)
let dev_oap = 1e3*abs(v(oap) - {$ptran}.oap_int)
let dev_oan = 1e3*abs(v(oan) - {$ptran}.oan_int)
let dev_cmfb = 1e3*abs(v(xota.cmfb) - {$ptran}.cmfb_int)
let dev_g1 = 1e3*abs(v(xota.g1) - {$ptran}.g1_int)
let op_deviation_int_mv = max(max(max(dev_inp, dev_inn), max(dev_oap, dev_oan)), max(dev_cmfb, dev_g1))
echo "input_cm_v = $&input_cm"
echo "output_cm_v = $&output_cm"
echo "cmfb_op_v = $&cmfb_op"
echo "ota_current_ua = $&ota_ua"
echo "op_dev_int_inp_mv = $&dev_inp"
echo "op_dev_int_inn_mv = $&dev_inn"
echo "op_dev_int_oap_mv = $&dev_oap"
echo "op_dev_int_oan_mv = $&dev_oan"
echo "op_dev_int_cmfb_mv = $&dev_cmfb"
echo "op_dev_int_g1_mv = $&dev_g1"
set op_deviation_int_mv = $&op_deviation_int_mv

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
* A latched cross pair turns the first stage's differential conductance negative, which
* flips the sign of the low-frequency gain.
let gain_sign = real(gain[0])/abs(real(gain[0]))
meas ac gbw when gmag=1 fall=1
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc - 360*floor((phc + 180)/360)
let fc_mhz = fc/1e6
let gbw_mhz = gbw/1e6
let loop_tau_ns = 1e9/(2*pi*fc)
echo "dc_gain_db = $&gain_db"
echo "dc_gain_sign = $&gain_sign"
echo "unloaded_ugf_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&pm"
echo "loop_ugf_mhz = $&fc_mhz"
echo "loop_tau_ns = $&loop_tau_ns"
alter itp acmag = 0
alter itn acmag = 0

* INTEGRATION PHASE, COMMON MODE
* vhc forces the CMFB node. T = i(normal)/i(outputs grounded) - 1 is the return ratio of that
* node, exact while every other element on it is passive or a gate.
alter chc = 1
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
alter chc = 1e-21

* HOLD PHASE LEVELS
reset
alter ven dc = 0
alter vtfb dc = 0
alter vtn acphase = 180
alter itn acphase = 180
alter vp1_s dc = @vsup[dc]
alter vp1d_s dc = @vsup[dc]
alter vp1db_s dc = 0
alter vp2_s dc = 0
alter vp2d_s dc = 0
alter vp2db_s dc = @vsup[dc]
alter vp2r_s dc = 0
alter vp2rb_s dc = @vsup[dc]
alter vcp1_s dc = @vsup[dc]
alter vcp1b_s dc = 0
alter vcp2_s dc = 0
alter vcp2b_s dc = @vsup[dc]
alter vga dc = $g1_offset_hold
alter vgb dc = $g1_offset_hold
alter vcmo dc = $out_offset_hold
op
let dev_inp = 1e3*abs(v(ainp) - {$ptran}.inp_hold)
let dev_inn = 1e3*abs(v(ainn) - {$ptran}.inn_hold)
let dev_oap = 1e3*abs(v(oap) - {$ptran}.oap_hold)
let dev_oan = 1e3*abs(v(oan) - {$ptran}.oan_hold)
let dev_cmfb = 1e3*abs(v(xota.cmfb) - {$ptran}.cmfb_hold)
let dev_g1 = 1e3*abs(v(xota.g1) - {$ptran}.g1_hold)
let dev_hold = max(max(max(dev_inp, dev_inn), max(dev_oap, dev_oan)), max(dev_cmfb, dev_g1))
let op_deviation_mv = max(dev_hold, $op_deviation_int_mv)
echo "op_dev_hold_inp_mv = $&dev_inp"
echo "op_dev_hold_inn_mv = $&dev_inn"
echo "op_dev_hold_oap_mv = $&dev_oap"
echo "op_dev_hold_oan_mv = $&dev_oan"
echo "op_dev_hold_cmfb_mv = $&dev_cmfb"
echo "op_dev_hold_g1_mv = $&dev_g1"
echo "op_deviation_mv = $&op_deviation_mv"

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
alter chc = 1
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
