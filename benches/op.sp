jabtrim core operating point

.include $ROOT/spice/bandgap_core.spice

* Supply
vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
.include $ROOT/benches/core_setup.spice

.control
set num_threads=1

* Operating point at the corner
op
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
dc temp -40 85 5
let vce_q1 = vecmax(v(xcore.a2) - v(a1))
let vce_q2 = vecmax(v(a1))
let vce_q3 = vecmax(v(b2) - v(xcore.b1))
let vce_q4 = vecmax(v(xcore.b1))
let vce_q5 = vecmax(v(xcore.a2) - v(xcore.e5))
let vce_all = vector(5)
let vce_all[0] = vce_q1
let vce_all[1] = vce_q2
let vce_all[2] = vce_q3
let vce_all[3] = vce_q4
let vce_all[4] = vce_q5
let vce_max = vecmax(vce_all)
let vref_lo = vecmin(v(vref))
let vref_hi = vecmax(v(vref))
echo "vref_min_sweep_v = $&vref_lo"
echo "vref_max_sweep_v = $&vref_hi"
echo "vce_max_v = $&vce_max"
.endc
.end
