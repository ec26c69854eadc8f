jabtrim offset gain

.include $ROOT/build/benches/core_probe.spice

* Core at the middle trim code
vdd vdd 0 {vdd}
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 core_probe
.include $ROOT/benches/core_setup.spice
* KLU: its operating point takes 4 s where the sparse solver's gmin
* stepping takes 40 s, and VREF moves by 0.02 mV (sample 1 of make mismatch)
.include $ROOT/benches/klu.spice
* KLU's operating point also needs the stack nodes hinted: with the common
* hint alone it diverged at tt, slow_cold and fast_hot. These typical values
* converge at every corner and crossing of this bench.
.nodeset v(a1)=0.67 v(xcore.a2)=1.34 v(b3)=1.34 v(xcore.x)=0.67

* Temperature on a node, for the check of R1
btemp temp_c 0 v=temper

.control
set num_threads=1

* Solve the unbiased point and both offset steps, each checked for the running state
* A step that misses the running state is solved again from power-up, and
* every later step then starts from power-up too. One step once solved in
* another state and gave A2's gain with the wrong sign (sample 1 with the
* sparse solver).
let step = 0
let power_up = 0
while step < 3
  if step = 1
    alter @v.xcore.vos1[dc]=1m
  end
  if step = 2
    alter @v.xcore.vos1[dc]=0
    alter @v.xcore.vos2[dc]=1m
  end
  let attempt = 0
  let running = 0
  while running = 0 and attempt < 2
    if attempt = 1 and power_up = 0
      echo "step $&step missed the running state; solving it again from power-up"
      optran 0 0 0 100n 400u 0
      let power_up = 1
    end
    op
    let a1_input_mv = abs(v(xcore.a2_in) - v(b3)) * 1e3
    let a2_input_mv = abs(v(xcore.x_in) - v(a1)) * 1e3
    let r1_ratio = (v(b3) - v(b2)) / (2 * 8.617333e-5 * (v(temp_c) + 273.15) * ln(8))
    echo "step $&step: A1 input $&a1_input_mv mV, A2 input $&a2_input_mv mV, R1 over 2 kT/q ln 8 $&r1_ratio"
    if a1_input_mv < 2 and a2_input_mv < 2 and abs(r1_ratio - 1) < 0.1
      let running = 1
    end
    let attempt = attempt + 1
  end
  if running = 0
    echo "core is not running in step $&step, even from power-up"
    quit
  end

  * Take K from the core's own R4 (with the ladder) and R3
  if step = 0
    let i_r4 = i(v.xcore.vr4)
    let i_r3 = i(v.xcore.vy) - i(v.xcore.ve5)
    let r4 = (v(vref) - v(xcore.x)) / i_r4
    let r3 = (v(xcore.x) - v(xcore.y)) / i_r3
    let k = r4 / r3
    let vref0 = v(vref)
    let offset_a1 = (v(xcore.a2) - v(b3)) * 1e3
    let offset_a2 = (v(xcore.x) - v(a1)) * 1e3
    let core_r1_v = v(b3) - v(b2)
    echo "core_r1_v = $&core_r1_v"
    echo "offset_a1_mv = $&offset_a1"
    echo "offset_a2_mv = $&offset_a2"
    set k = "$&k"
    set vref0 = "$&vref0"
    echo "k = $k"
    echo "vref0_v = $vref0"
  end
  if step = 1
    let gain = (v(vref) - $vref0) / 1m
    set gain1 = "$&gain"
  end
  if step = 2
    let gain = (v(vref) - $vref0) / 1m
    set gain2 = "$&gain"
  end
  let step = step + 1
end

* A1's gain to VREF is negative and A2's positive
if $gain1 > 0 or $gain2 < 0
  echo "gain with the wrong sign: A1 $gain1, A2 $gain2"
  quit
end
let ratio1 = abs($gain1) / ($k + 1)
let ratio2 = abs($gain2) / ($k + 1)
echo "gain_a1 = $gain1"
echo "gain_a2 = $gain2"
echo "gain_ratio_a1 = $&ratio1"
echo "gain_ratio_a2 = $&ratio2"
.endc
.end
