jabtrim loop 1 gain

.include $ROOT/build/benches/core_probe.spice

vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 core_probe
.include $ROOT/benches/core_setup.spice

* Accept the small pivots of the floating nets in the drawn blocks
* signoff ties those nets to ground through 1e15 ohm, below the default pivot
* floor of 1e-13, so the sparse solver reordered the matrix at every Newton step
* and an operating point took over a minute at slow_cold. With this floor the
* run with PB on the pin also solves straight to the running state at tt,
* slow_cold and fast_hot, and no longer starts from power-up.
.option pivtol=1e-18

* Test mux with the tester on the pin; code 3 selects PB, 4 b3 and 5 b2
xmux vref a1 pb b3 b2 atest en0 en1 en2 en3 en4 vdd 0 test_mux
ren0 en0 0 1k
ren1 en1 0 1k
ven2 sel_pb 0 dc {vdd*(code==3)}
ren2 sel_pb en2 1k
ven3 sel_b3 0 dc {vdd*(code==4)}
ren3 sel_b3 en3 1k
ven4 sel_b2 0 dc {vdd*(code==5)}
ren4 sel_b2 en4 1k
rtester atest 0 10meg
ctester atest 0 50p

* Hint the PB path open and the pin at vss while en2 is low
.param code=0
.csparam code_sel={code}
.nodeset v(atest)=0 v(xmux.g2)={vdd} v(xmux.gc2)=0


.control
set num_threads=1

* Find the running state, from a power-up transient when the node-set misses it
* The state counts as off until its check computes, so a failed solve stops the bench.
* The pin must also sit on its node, within 100 mV for R1's ends, which the
* mux's 300 kohm and the tester's 10 Mohm read up to 4.2 % low. The checks take
* the code from the const plot, because the fallback's op plot holds none of
* the first plot's vectors.
op
let r1_ideal = 2 * 8.617333e-5 * (v(tk) + 273.15) * ln(8)
let r1_ratio = (v(b3) - v(b2)) / r1_ideal
let loop_err = abs(v(xcore.a2) - v(b3)) + abs(v(xcore.x) - v(a1))
let pin_node = (code_sel eq 3) * v(pb) + (code_sel eq 4) * v(b3) + (code_sel eq 5) * v(b2)
let pin_err = (code_sel gt 2) * abs(v(atest) - pin_node)
let pin_limit = 10m + 90m * (code_sel gt 3)
let off_state = 1
let off_state = (r1_ratio lt 0.9) + (r1_ratio gt 1.1) + (loop_err gt 2m) + (pin_err gt pin_limit)
if off_state > 0
  echo "R1 at $&r1_ratio of 2 delta-VBE, loops off by $&loop_err V, pin $&pin_err V from its node; power-up transient instead"
  optran 0 0 0 100n 400u 0
  op
  let r1_ideal = 2 * 8.617333e-5 * (v(tk) + 273.15) * ln(8)
  let r1_ratio = (v(b3) - v(b2)) / r1_ideal
  let loop_err = abs(v(xcore.a2) - v(b3)) + abs(v(xcore.x) - v(a1))
  let pin_node = (code_sel eq 3) * v(pb) + (code_sel eq 4) * v(b3) + (code_sel eq 5) * v(b2)
  let pin_err = (code_sel gt 2) * abs(v(atest) - pin_node)
  let pin_limit = 10m + 90m * (code_sel gt 3)
  let off_state = 1
  let off_state = (r1_ratio lt 0.9) + (r1_ratio gt 1.1) + (loop_err gt 2m) + (pin_err gt pin_limit)
  if off_state > 0
    echo "core is not running: R1 at $&r1_ratio of 2 delta-VBE, pin $&pin_err V from its node"
    quit
  end
end
let core_r1_v = v(b3) - v(b2)
let pin_v = v(atest)
echo "core_r1_v = $&core_r1_v"
echo "pin_v = $&pin_v"
if code_sel > 3
  let pin_read_mv = 1e3 * (v(atest) - pin_node)
  echo "pin_read_mv = $&pin_read_mv"
end

* Break loop 1 at A1's output, loop 2 closed: voltage, then current injection
* Margins of -1000 stand until each measure runs, so a lost crossing fails the row
alter @v.xcore.vinj1[acmag]=1
ac dec 40 10 100meg
let tv = -v(xcore.pb_out) / v(pb)
set voltage_plot = $curplot
alter @v.xcore.vinj1[acmag]=0
alter @i.xcore.iinj1[acmag]=1
ac dec 40 10 100meg
alter @i.xcore.iinj1[acmag]=0
let iy = i(v.xcore.vinj1)
let ti = iy / (1 - iy)
let tv = {$voltage_plot}.tv

* Combine the two after Middlebrook, and keep the voltage-only reading beside it
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_ph = 180 / pi * cph(tv)
let ph_ugf = -1000
let tv_ph_ugf = -1000
let db_180 = 1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac db_180 find loop_db when loop_ph=-180 fall=1
meas ac gain_dc_db find loop_db at=10
meas ac tv_ph_ugf find tv_ph when tv_db=0 fall=1
let pm = 180 + ph_ugf
let gm = -db_180
let pm_voltage = 180 + tv_ph_ugf
let ugf_mhz = ugf_hz / 1e6
echo "loop_gain_db = $&gain_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_voltage_only_deg = $&pm_voltage"

* With a node on the pin, print its margins and stop
if code_sel = 3
  echo "pm_pin_deg = $&pm"
  echo "gain_margin_pin_db = $&gm"
  quit
end
if code_sel = 4
  echo "pm_b3_deg = $&pm"
  echo "gain_margin_b3_db = $&gm"
  quit
end
if code_sel = 5
  echo "pm_b2_deg = $&pm"
  echo "gain_margin_b2_db = $&gm"
  quit
end
echo "pm_deg = $&pm"
echo "gain_margin_db = $&gm"

* Step A1's input by 1 mV and read the overshoot at its inputs
* The op-amps' bias filters settle over tens of microseconds, so the final
* value is read 50 us after the step.
alter @v.xcore.vos1[pulse] = [ 0 1m 5u 10n 10n 1 2 ]
tran 20n 60u
let diff_in = v(xcore.a2) - v(b3)
* A measure that does not run leaves its start value, and the checks below stop the bench
let before = 1
let peak = -1
let after = -1
meas tran before avg diff_in from=3u to=5u
meas tran peak max diff_in from=5u to=60u
meas tran after avg diff_in from=55u to=60u
let moved = after - before
if moved < 0.5m
  echo "step not measured or did not reach A1's input: $&moved V"
  quit
end
if peak < after
  echo "peak of the step not measured"
  quit
end
let overshoot = 100 * (peak - after) / moved
echo "overshoot_pct = $&overshoot"
.endc
.end
