jabtrim core operating point

.include $ROOT/spice/bandgap_core.spice

* Supply
vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
.include $ROOT/benches/core_setup.spice

.control
set num_threads=1

* Operating point at the corner, checked before any figure
op
let core_r1_v = v(b3) - v(b2)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core is not running, R1 holds $&core_r1_v V"
  quit
end
let vref_v = v(vref)
let vbe = v(a1)
let ptat = (v(xcore.x) - v(xcore.y)) / (v(a1) - v(xcore.b1))
let pb_margin = v(vdd) - v(pb)
print v(vref) v(a1) v(xcore.a2) v(b3) v(b2) v(xcore.b1) v(xcore.e5) v(xcore.x) v(xcore.y) v(pb) v(xcore.m1g) v(xcore.sense)
echo "vref_v = $&vref_v"
echo "vbe_v = $&vbe"
echo "ptat_ratio = $&ptat"
echo "pb_headroom_v = $&pb_margin"

* Sweep temperature for the largest collector-emitter voltage
* Two sweeps in 1 C steps start from 27 C, where the operating point is known
* to be the running one. Every point is checked.
dc temp 27 85 1
let r1_up = vecmin(v(b3) - v(b2))
let vce_up_q1 = vecmax(v(xcore.a2) - v(a1))
let vce_up_q2 = vecmax(v(a1))
let vce_up_q3 = vecmax(v(b2) - v(xcore.b1))
let vce_up_q4 = vecmax(v(xcore.b1))
let vce_up_q5 = vecmax(v(xcore.a2) - v(xcore.e5))
let vref_up_lo = vecmin(v(vref))
let vref_up_hi = vecmax(v(vref))
dc temp 27 -40 -1
let r1_sweep = v(b3) - v(b2)
let core_r1_min_v = vecmin(r1_sweep)
if dc1.r1_up < core_r1_min_v
  let core_r1_min_v = dc1.r1_up
end
echo "core_r1_min_v = $&core_r1_min_v"
if core_r1_min_v < 0.06
  echo "core left the running branch in the sweep, R1 fell to $&core_r1_min_v V"
  quit
end
let vce_all = vector(10)
let vce_all[0] = vecmax(v(xcore.a2) - v(a1))
let vce_all[1] = vecmax(v(a1))
let vce_all[2] = vecmax(v(b2) - v(xcore.b1))
let vce_all[3] = vecmax(v(xcore.b1))
let vce_all[4] = vecmax(v(xcore.a2) - v(xcore.e5))
let vce_all[5] = dc1.vce_up_q1
let vce_all[6] = dc1.vce_up_q2
let vce_all[7] = dc1.vce_up_q3
let vce_all[8] = dc1.vce_up_q4
let vce_all[9] = dc1.vce_up_q5
let vce_max = vecmax(vce_all)
let vref_lo = vecmin(v(vref))
let vref_hi = vecmax(v(vref))
if dc1.vref_up_lo < vref_lo
  let vref_lo = dc1.vref_up_lo
end
if dc1.vref_up_hi > vref_hi
  let vref_hi = dc1.vref_up_hi
end
echo "vref_min_sweep_v = $&vref_lo"
echo "vref_max_sweep_v = $&vref_hi"
echo "vce_max_v = $&vce_max"
.endc
.end
