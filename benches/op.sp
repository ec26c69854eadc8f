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
* Both loops must regulate and R1 must hold two delta-VBE (2 kT/q ln 8). When
* the nodeset op misses that state, the op is found again by a power-up
* transient from all nodes at zero. Each op starts a new plot, so the check is
* written out again after the second one.
op
let core_r1_v = v(b3) - v(b2)
let core_r1_ideal_v = 2 * 8.617333e-5 * (v(tk) + 273.15) * 2.0794415
let loop1_error_v = abs(v(xcore.a2) - v(b3))
let loop2_error_v = abs(v(xcore.x) - v(a1))
let core_ok = 0
if abs(core_r1_v / core_r1_ideal_v - 1) < 0.1 and loop1_error_v < 0.002 and loop2_error_v < 0.002
  let core_ok = 1
end
echo "core check: R1 $&core_r1_v V against $&core_r1_ideal_v V, loop errors $&loop1_error_v V and $&loop2_error_v V"
if core_ok = 0
  echo "core is not in its running state, finding the op by transient"
  optran 0 0 0 100n 400u 0
  op
  set core_by_transient
  let core_r1_v = v(b3) - v(b2)
  let core_r1_ideal_v = 2 * 8.617333e-5 * (v(tk) + 273.15) * 2.0794415
  let loop1_error_v = abs(v(xcore.a2) - v(b3))
  let loop2_error_v = abs(v(xcore.x) - v(a1))
  let core_ok = 0
  if abs(core_r1_v / core_r1_ideal_v - 1) < 0.1 and loop1_error_v < 0.002 and loop2_error_v < 0.002
    let core_ok = 1
  end
  echo "core check: R1 $&core_r1_v V against $&core_r1_ideal_v V, loop errors $&loop1_error_v V and $&loop2_error_v V"
end
if core_ok = 0
  echo "core is not running, R1 holds $&core_r1_v V"
  quit
end
echo "core_r1_v = $&core_r1_v"

* Read the margin of every device that must be saturated
.include $ROOT/build/benches/sat_probe.spice
if sat_missing > 0
  echo "sat_margin: $&sat_missing probes failed, no margin figure"
  quit
end
let sat_margin_min_mv = 1000 * sat_min
echo "sat_margin_min_mv = $&sat_margin_min_mv"
echo "sat_margin_device = $sat_device"

let vref_v = v(vref)
let vbe = v(a1)
let ptat = (v(xcore.x) - v(xcore.y)) / (v(a1) - v(xcore.b1))
let pb_margin = v(vdd) - v(pb)
print v(vref) v(a1) v(xcore.a2) v(b3) v(b2) v(xcore.b1) v(xcore.e5) v(xcore.x) v(xcore.y) v(pb) v(xcore.m1g) v(xcore.sense)
echo "vref_v = $&vref_v"
echo "vbe_v = $&vbe"
echo "ptat_ratio = $&ptat"
echo "pb_headroom_v = $&pb_margin"

* Set optran back to its default and reset the circuit after an op by transient
* Sweeps run straight after it gave VREF from 1.202 to 1.288 V at fast_hot
* with 3.0 V, against 1.2206 to 1.2234 V otherwise, and with optran 0 0 0
* still set their first point failed on its timestep. After the reset they
* match a bench that never needed the transient.
if $?core_by_transient
  optran 1 1 1 100n 10u 0
  reset
end

* Sweep temperature for the largest collector-emitter voltage
* Two sweeps in 1 C steps start from 27 C, where the operating point is known
* to be the running one. Every point is checked. The first sweep's plot is
* read by its recorded name, because the transient op shifts plot numbers.
dc temp 27 85 1
let r1_up = vecmin(v(b3) - v(b2))
let vce_up_q1 = vecmax(v(xcore.a2) - v(a1))
let vce_up_q2 = vecmax(v(a1))
let vce_up_q3 = vecmax(v(b2) - v(xcore.b1))
let vce_up_q4 = vecmax(v(xcore.b1))
let vce_up_q5 = vecmax(v(xcore.a2) - v(xcore.e5))
let vref_up_lo = vecmin(v(vref))
let vref_up_hi = vecmax(v(vref))
set sweep_up = $curplot
dc temp 27 -40 -1
let r1_sweep = v(b3) - v(b2)
let core_r1_min_v = vecmin(r1_sweep)
let r1_up = {$sweep_up}.r1_up
if r1_up < core_r1_min_v
  let core_r1_min_v = r1_up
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
let vce_all[5] = {$sweep_up}.vce_up_q1
let vce_all[6] = {$sweep_up}.vce_up_q2
let vce_all[7] = {$sweep_up}.vce_up_q3
let vce_all[8] = {$sweep_up}.vce_up_q4
let vce_all[9] = {$sweep_up}.vce_up_q5
let vce_max = vecmax(vce_all)
let vref_lo = vecmin(v(vref))
let vref_hi = vecmax(v(vref))
let vref_up_lo = {$sweep_up}.vref_up_lo
let vref_up_hi = {$sweep_up}.vref_up_hi
if vref_up_lo < vref_lo
  let vref_lo = vref_up_lo
end
if vref_up_hi > vref_hi
  let vref_hi = vref_up_hi
end
echo "vref_min_sweep_v = $&vref_lo"
echo "vref_max_sweep_v = $&vref_hi"
echo "vce_max_v = $&vce_max"
.endc
.end
