ladder tap error against the ideal unit ratio
.include ../design/ladder.sp

* Units in each end resistor and in the core string that design/ladder.sp must have: the ratio this bench
* expects. LVS ties the drawn ladder to design/ladder.sp, and layout/flash.py counts its units from there.
* The core is eight equal segments between t0 and t8, so a segment is core_units/8 units.
.param end_units=35 core_units=24

* REFERENCES
vqp vqps 0 0.8
rqp vqps vqrefp 50
vqn vqns 0 0.4
rqn vqns vqrefn 50
xdut vqrefp vqrefn 0 t1 t2 t3 t4 t5 t6 t7 ladder

.op
.csparam end_units={end_units}
.csparam core_units={core_units}

.control
* One thread: ngspice would evaluate the kit's OSDI devices on two, which stall each other when
* several runs share the cores (Records, section Threads and solver).
set num_threads=1
save i(vqp) v(vqrefp) v(vqrefn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
let units = 2*end_units + core_units
let span = v(vqrefp) - v(vqrefn)
let unit = span/units
let segment = unit*core_units/8
let worst = 0
let k = 1
while k < 8
  let ideal = v(vqrefn) + (end_units + k*core_units/8)*unit
  let tap = v(t1)
  if k = 2
    let tap = v(t2)
  end
  if k = 3
    let tap = v(t3)
  end
  if k = 4
    let tap = v(t4)
  end
  if k = 5
    let tap = v(t5)
  end
  if k = 6
    let tap = v(t6)
  end
  if k = 7
    let tap = v(t7)
  end
  let error = abs(tap - ideal)/segment*100
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let segment_mv = segment*1000
let tap_error_pct = worst
echo "segment_mv = $&segment_mv"
echo "tap_error_pct = $&tap_error_pct"
* The ladder's current from the upper reference, for the power budget
let current_ua = -1e6*i(vqp)
echo "current_ua = $&current_ua"
.endc
.end
