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

* Second resistor array and trim ladder, held at the core's node voltages
xres2 nb3 nb3 ny ny nx nr4 0 resistor_array
xtrim2 nvref nr4 t0 t1 t2 t3 t4 vdd 0 trim_ladder
vref2 nvref 0 1.25
vx2 nx 0 0.67
vy2 ny 0 0.49
vb32 nb3 0 1.4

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

* K from the second copy, solved in the same operating point
let r4 = (v(nvref) - v(nx)) / (-i(vref2))
let r3 = (v(nx) - v(ny)) / i(vy2)
let k = r4 / r3
let vref0 = v(vref)
let offset_a1 = (v(xcore.a2) - v(b3)) * 1e3
let offset_a2 = (v(xcore.x) - v(a1)) * 1e3
echo "offset_a1_mv = $&offset_a1"
echo "offset_a2_mv = $&offset_a2"
set k = "$&k"
set vref0 = "$&vref0"
echo "k = $k"
echo "vref0_v = $vref0"

* 1 mV at A1's input
alter @v.xcore.vos1[dc]=1m
op
let gain1 = (v(vref) - $vref0) / 1m
set gain1 = "$&gain1"
let r1_step1 = v(b3) - v(b2)
set r1_step1 = "$&r1_step1"
alter @v.xcore.vos1[dc]=0

* 1 mV at A2's input
alter @v.xcore.vos2[dc]=1m
op
let gain2 = (v(vref) - $vref0) / 1m
let r1_step2 = v(b3) - v(b2)

* Each step must solve in the running state. An operating point that fell
* back to a transient once gave A2's gain with the wrong sign (-3.03 in
* place of +3.02, sample 1 with the sparse solver), and abs() below would
* have hidden it. A1's gain to VREF is negative and A2's positive.
if $r1_step1 < 0.06 or r1_step2 < 0.06
  echo "core stopped in a gain step, R1 holds $r1_step1 and $&r1_step2 V"
  quit
end
if $gain1 > 0 or gain2 < 0
  echo "gain with the wrong sign: A1 $gain1, A2 $&gain2; the step solved in another state"
  quit
end
let ratio1 = abs($gain1) / ($k + 1)
let ratio2 = abs(gain2) / ($k + 1)
echo "gain_a1 = $gain1"
echo "gain_a2 = $&gain2"
echo "gain_ratio_a1 = $&ratio1"
echo "gain_ratio_a2 = $&ratio2"
.endc
.end
