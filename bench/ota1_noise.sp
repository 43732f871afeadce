ota1 input noise in the integration phase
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

* NOISE INPUT
* The amplifier inputs are AC-shorted to vcmx through vnin and vsin. Left on the capacitive
* summing nodes, gate-leakage shot noise of the input pair and the top-plate switches would be
* integrated by Cint as 1/f^2, which the sampled circuit never does (there it is white, about
* i/(fs Cs) = 0.5 nV/rtHz). The integrator network still loads the outputs.
vnin fbp ainp dc 0 ac 1
vsin fbn ainn dc 0

* LOOP PROBES
vtp op oap dc 0 ac 0
itp 0 op dc 0 ac 0
vtn on oan dc 0 ac 0
itn 0 on dc 0 ac 0

* INTEGRATOR NETWORK
xnetwork vdd 0 up un vrefp vrefn vcmx p1 p1d p1db p2 p2d rstd rstdb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sump sumn op on integrator1_network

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
* g1 and cmfb see only capacitors and gate leakage, and the network's summing nodes are held
* apart from the amplifier. Each node gets the DC condition that its switches enforce through
* 1e14 H chokes that are open above 1 mHz and add no noise: summing nodes at vcmx, g1 at the
* mean of xa and xb, outputs at cmfb + vcm - cref. vga, vgb and vcmo add the offsets that the
* clocked transient shows across the switched capacitors.
rhp sump vcmx 1e12 noisy=0
rhn sumn vcmx 1e12 noisy=0
lhp sump lhp 1e14
rhq lhp vcmx 1e-3
lhn sumn lhn 1e14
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
* The OTA's CMFB switches are clocked, the network is held in phase 2 with its summing nodes
* on vcmx, and the inputs are driven from the feedback nodes. The chokes are made small and
* their paths opened by 1 Tohm for the transient, because 1e14 H ruins its matrix and 1e15 ohm
* leaves the sources in the paths below the pivot tolerance.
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
tran 0.5n 5.86u
* end of a CMFB phase 2
meas tran inp_int find v(ainp) at=5853n
meas tran inn_int find v(ainn) at=5853n
meas tran oap_int find v(oap) at=5853n
meas tran oan_int find v(oan) at=5853n
meas tran cmfb_int find v(xota.cmfb) at=5853n
meas tran g1_int find v(xota.g1) at=5853n
meas tran xa_int find v(xota.xa) at=5853n
meas tran xb_int find v(xota.xb) at=5853n
let vnend = length(v(xota.cref)) - 1
let cmref = v(vcm)[vnend] - v(xota.cref)[vnend]
let g1_offset_int = 0.5*(xa_int + xb_int) - g1_int
let out_offset_int = 0.5*(oap_int + oan_int) - cmfb_int - cmref
let tran_output_diff_mv = 1e3*(oap_int - oan_int)
let cmfb_tran_v = cmfb_int
let output_cm_tran_v = 0.5*(oap_int + oan_int)
echo "cmfb_tran_v = $&cmfb_tran_v"
echo "output_cm_tran_v = $&output_cm_tran_v"
echo "tran_output_diff_mv = $&tran_output_diff_mv"
set ptran = $curplot
set g1_offset_int = $&g1_offset_int
set out_offset_int = $&out_offset_int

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
echo "op_deviation_mv = $&op_deviation_int_mv"

* NOISE, INTEGRATION PHASE
* Input referred to vnin. The noise2 inoise_total of this ngspice build disagrees with its own
* spectrum by orders of magnitude, so the spectrum is integrated here: 1 Hz to 100 kHz for
* the row, and 1 kHz to 100 kHz, the band that the SNDR sees. At 50 points a decade from 1 Hz,
* 1 kHz is point 150.
noise v(oap, oan) vnin dec 50 1 100k 1
setplot noise1
let inoise_sq = inoise_spectrum^2
let inoise_int = integ(inoise_sq)
let nlast = length(inoise_int) - 1
let noise_uv = sqrt(inoise_int[nlast])*1e6
let band_uv = sqrt(inoise_int[nlast] - inoise_int[150])*1e6
let band_start_hz = frequency[150]
echo "noise_uvrms = $&noise_uv"
echo "noise_band_uvrms = $&band_uv"
echo "noise_band_start_hz = $&band_start_hz"
* per-device totals, as a check that every device is noisy
setplot noise2
print all > noise_devices.txt
.endc
.end

