clock generator phase timing and power
.include ../design/clock_gen.sp

* SUPPLY, CLOCK AND RESET
* One ohm of supply routing: an ideal source at the pins stalled the gear step
* at the ss_cold clock edge.
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p 77.925n 156.25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rrst rst_source rst 50

xdut vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb ckq rstd rstdb clock_gen

* SWITCH LOADS
xl1 p1 0 cap_cmim w=10u l=10u
xl2 p1b 0 cap_cmim w=10u l=10u
xl3 p2 0 cap_cmim w=10u l=10u
xl4 p2b 0 cap_cmim w=10u l=10u
xl5 p1d 0 cap_cmim w=16.2u l=16.2u
xl6 p1db 0 cap_cmim w=16.2u l=16.2u
xl7 p2d 0 cap_cmim w=16.2u l=16.2u
xl8 p2db 0 cap_cmim w=16.2u l=16.2u
xl9 ckq 0 cap_cmim w=8.1u l=8.1u
xl10 p2r 0 cap_cmim w=8.1u l=8.1u
xl11 p2rb 0 cap_cmim w=8.1u l=8.1u
xl12 rstd 0 cap_cmim w=5.7u l=5.7u
xl13 rstdb 0 cap_cmim w=5.7u l=5.7u

.save v(vdd) v(clk) v(rst) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p2r) v(p2rb) v(ckq) v(rstd) v(rstdb) i(vdd)
.tran 10p 500n 0 10p

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
run

* Third clock: clk falls near 400.7 ns and rises again near 478.9 ns.
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* PHASE 1 TO PHASE 2
meas tran p1_fall when v(p1)=$&half fall=1 td=390n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=390n
meas tran ckq_rise when v(ckq)=$&half rise=1 td=390n
meas tran p2_rise when v(p2)=$&half rise=1 td=390n
meas tran p2d_rise when v(p2d)=$&half rise=1 td=390n
meas tran p2r_rise when v(p2r)=$&half rise=1 td=390n

* STROBE END, INSIDE THE SUMMER RESET
meas tran ckq_fall when v(ckq)=$&half fall=1 td=390n

* PHASE 2 TO PHASE 1
meas tran p2_fall when v(p2)=$&half fall=1 td=470n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=470n
meas tran p2r_fall when v(p2r)=$&half fall=1 td=470n
meas tran p1_rise when v(p1)=$&half rise=1 td=470n
meas tran p1d_rise when v(p1d)=$&half rise=1 td=470n

* COMPLEMENTS
meas tran p1b_rise when v(p1b)=$&half rise=1 td=390n
meas tran p1db_rise when v(p1db)=$&half rise=1 td=390n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=390n
meas tran p2db_fall when v(p2db)=$&half fall=1 td=390n
meas tran p2rb_fall when v(p2rb)=$&half fall=1 td=390n

* RESET
meas tran rstd_fall when v(rstd)=$&half fall=1
meas tran rstdb_rise when v(rstdb)=$&half rise=1

* SUPPLY
meas tran supply_current avg i(vdd) from=322.6n to=478.85n

let gap_12 = p2_rise - p1_fall
let gap_21 = p1_rise - p2_fall
let nonoverlap = gap_12
if gap_21 < gap_12
  let nonoverlap = gap_21
end
let p1d_delay = p1d_fall - p1_fall
let strobe_after_p1d = ckq_rise - p1d_fall
let p2r_after_ckq = p2r_rise - ckq_rise
let p2r_width = p2r_fall - p2r_rise
let p2_after_p1d = p2_rise - p1d_fall
let p2d_delay = p2d_rise - p2_rise
let p1_after_p2d = p1_rise - p2d_fall
let strobe_width = ckq_fall - ckq_rise
let strobe_end_after_p2r = ckq_fall - p2r_rise
let reset_after_strobe_end = p2r_fall - ckq_fall
let p2r_fall_to_p2d = p2r_fall - p2d_fall
let rst_delay = rstd_fall - 30.1n
let power = -supply_current*v(vdd)[0]

* EDGES, 10 TO 90 PERCENT
let edge_max = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db ckq p2r p2rb
  meas tran edge_r trig v($line) val=$&low rise=1 td=322n targ v($line) val=$&high rise=1 td=322n
  meas tran edge_f trig v($line) val=$&high fall=1 td=322n targ v($line) val=$&low fall=1 td=322n
  if edge_r > edge_max
    let edge_max = edge_r
  end
  if edge_f > edge_max
    let edge_max = edge_f
  end
end

* COMPLEMENT SKEW
let skew = abs(p1b_rise - p1_fall)
let skew1 = abs(p1db_rise - p1d_fall)
let skew2 = abs(p2b_fall - p2_rise)
let skew3 = abs(p2db_fall - p2d_rise)
let skew4 = abs(p2rb_fall - p2r_rise)
if skew1 > skew
  let skew = skew1
end
if skew2 > skew
  let skew = skew2
end
if skew3 > skew
  let skew = skew3
end
if skew4 > skew
  let skew = skew4
end

let nonoverlap_ns = nonoverlap*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
let p1d_delay_ns = p1d_delay*1e9
echo "p1d_delay_ns = $&p1d_delay_ns"
let strobe_after_p1d_ns = strobe_after_p1d*1e9
echo "strobe_after_p1d_ns = $&strobe_after_p1d_ns"
let p2r_after_ckq_ns = p2r_after_ckq*1e9
echo "p2r_after_ckq_ns = $&p2r_after_ckq_ns"
let p2r_width_ns = p2r_width*1e9
echo "p2r_width_ns = $&p2r_width_ns"
let power_uw = power*1e6
echo "power_uw = $&power_uw"
let p1_to_p2_ns = gap_12*1e9
echo "p1_to_p2_ns = $&p1_to_p2_ns"
let p2_to_p1_ns = gap_21*1e9
echo "p2_to_p1_ns = $&p2_to_p1_ns"
let p2_after_p1d_ns = p2_after_p1d*1e9
echo "p2_after_p1d_ns = $&p2_after_p1d_ns"
let p2d_delay_ns = p2d_delay*1e9
echo "p2d_delay_ns = $&p2d_delay_ns"
let p1_after_p2d_ns = p1_after_p2d*1e9
echo "p1_after_p2d_ns = $&p1_after_p2d_ns"
let strobe_width_ns = strobe_width*1e9
echo "strobe_width_ns = $&strobe_width_ns"
let strobe_end_after_p2r_ns = strobe_end_after_p2r*1e9
echo "strobe_end_after_p2r_ns = $&strobe_end_after_p2r_ns"
let reset_after_strobe_end_ns = reset_after_strobe_end*1e9
echo "reset_after_strobe_end_ns = $&reset_after_strobe_end_ns"
let p2r_fall_after_p2d_ns = p2r_fall_to_p2d*1e9
echo "p2r_fall_after_p2d_ns = $&p2r_fall_after_p2d_ns"
let edge_max_ps = edge_max*1e12
echo "edge_max_ps = $&edge_max_ps"
let complement_skew_ps = skew*1e12
echo "complement_skew_ps = $&complement_skew_ps"
let rst_delay_ns = rst_delay*1e9
echo "rst_delay_ns = $&rst_delay_ns"
.endc
.end
