jabtrim loop 2 gain

.include $ROOT/build/benches/core_probe.spice

vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 core_probe
.include $ROOT/benches/core_setup.spice

* External load on vref, stepped below; 2 uA is the pin table's largest DC load
cload vref 0 1f
iload vref 0 2u

.control
set num_threads=1

* Break loop 2 at A2's output, loop 1 closed
* A phase of -1000 stands until each measure runs, so a lost crossing fails the row
alter @v.xcore.vinj2[acmag]=1
let pm_all = vector(3)
let index = 0
foreach c 1f 10p 60p
  alter cload c=$c
  ac dec 40 10 100meg
  let loop = -v(xcore.m1g_out) / v(xcore.m1g)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let ph_ugf = -1000
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf_hz / 1e6
  echo "load $c: ugf_mhz $&ugf_mhz pm_deg $&pm"
  set pm_$&index = "$&pm"
  let index = index + 1
end
echo "pm_no_load_deg = $pm_0"
echo "pm_full_load_deg = $pm_1"
echo "pm_reading_deg = $pm_2"
let pms = vector(3)
let pms[0] = $pm_0
let pms[1] = $pm_1
let pms[2] = $pm_2
let pm_deg = vecmin(pms)
echo "pm_deg = $&pm_deg"
.endc
.end
