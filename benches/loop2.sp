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

* Find the running state, from a power-up transient when the node-set misses it
* The state counts as off until its check computes, so a failed solve stops the bench.
op
let r1_ideal = 2 * 8.617333e-5 * (v(tk) + 273.15) * ln(8)
let r1_ratio = (v(b3) - v(b2)) / r1_ideal
let loop_err = abs(v(xcore.a2) - v(b3)) + abs(v(xcore.x) - v(a1))
let off_state = 1
let off_state = (r1_ratio lt 0.9) + (r1_ratio gt 1.1) + (loop_err gt 2m)
if off_state > 0
  echo "R1 at $&r1_ratio of 2 delta-VBE, loops off by $&loop_err V; power-up transient instead"
  optran 0 0 0 100n 400u 0
  op
  let r1_ideal = 2 * 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let r1_ratio = (v(b3) - v(b2)) / r1_ideal
  let loop_err = abs(v(xcore.a2) - v(b3)) + abs(v(xcore.x) - v(a1))
  let off_state = 1
  let off_state = (r1_ratio lt 0.9) + (r1_ratio gt 1.1) + (loop_err gt 2m)
  if off_state > 0
    echo "core is not running: R1 at $&r1_ratio of 2 delta-VBE"
    quit
  end
end
let core_r1_v = v(b3) - v(b2)
echo "core_r1_v = $&core_r1_v"

* Break loop 2 at A2's output, loop 1 closed: voltage, then current injection
* Margins of -1000 stand until each measure runs, so a lost crossing fails the row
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
  let db_180 = 1000
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  meas ac db_180 find loop_db when loop_ph=-180 fall=1
  let pm = 180 + ph_ugf
  let gm = -db_180
  let ugf_mhz = ugf_hz / 1e6
  echo "load $c: ugf_mhz $&ugf_mhz pm_deg $&pm gain_margin_db $&gm"
  set pm_$c = "$&pm"
  set gm_$c = "$&gm"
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
let gms = vector(3)
let gms[0] = $gm_1f
let gms[1] = $gm_10p
let gms[2] = $gm_60p
let gain_margin = vecmin(gms)
echo "gain_margin_db = $&gain_margin"

* Step A2's input by 1 mV with the load of the smallest phase margin, and read
* the overshoot at its inputs
set step_load = 1f
let pm_low = pms[0]
if pms[1] lt pm_low
  set step_load = 10p
  let pm_low = pms[1]
end
if pms[2] lt pm_low
  set step_load = 60p
end
alter cload c=$step_load
alter @i.xcore.iinj2[acmag]=0
alter @v.xcore.vos2[pulse] = [ 0 1m 5u 10n 10n 1 2 ]
tran 20n 60u
let diff_in = v(xcore.x) - v(a1)
* A measure that does not run leaves its start value, and the checks below stop the bench
let before = 1
let peak = -1
let after = -1
meas tran before avg diff_in from=3u to=5u
meas tran peak max diff_in from=5u to=60u
meas tran after avg diff_in from=55u to=60u
let moved = after - before
if moved < 0.5m
  echo "step not measured or did not reach A2's input: $&moved V"
  quit
end
if peak < after
  echo "peak of the step not measured"
  quit
end
let overshoot = 100 * (peak - after) / moved
echo "step load $step_load: overshoot_pct = $&overshoot"
echo "overshoot_pct = $&overshoot"
.endc
.end
