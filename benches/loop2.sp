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

* Check that the core runs before any figure is printed
op
let core_r1_v = v(b3) - v(b2)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core is not running, R1 holds $&core_r1_v V"
  quit
end

* Break loop 2 at A2's output, loop 1 closed: voltage, then current injection
* A phase of -1000 stands until each measure runs, so a lost crossing fails the row
foreach c 1f 10p 60p
  alter cload c=$c
  alter @i.xcore.iinj2[acmag]=0
  alter @v.xcore.vinj2[acmag]=1
  ac dec 40 10 100meg
  let tv = -v(xcore.m1g_out) / v(xcore.m1g)
  set voltage_plot = $curplot
  alter @v.xcore.vinj2[acmag]=0
  alter @i.xcore.iinj2[acmag]=1
  ac dec 40 10 100meg
  let iy = i(v.xcore.vinj2)
  let ti = iy / (1 - iy)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  let ph_ugf = -1000
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf_hz / 1e6
  echo "load $c: ugf_mhz $&ugf_mhz pm_deg $&pm"
  set pm_$c = "$&pm"
end
echo "pm_no_load_deg = $pm_1f"
echo "pm_full_load_deg = $pm_10p"
echo "pm_reading_deg = $pm_60p"
let pms = vector(3)
let pms[0] = $pm_1f
let pms[1] = $pm_10p
let pms[2] = $pm_60p
let pm_deg = vecmin(pms)
echo "pm_deg = $&pm_deg"
.endc
.end
