jabtrim supply rejection

.include $ROOT/spice/bandgap_core.spice

vdd vdd 0 dc {vdd} ac 1

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
.include $ROOT/benches/core_setup.spice

* Temperature on a node, for the check of R1
btemp temp_c 0 v=temper

.control
set num_threads=1

* Check both loops and R1 before any figure is printed
* An operating point that misses the running state is solved again from
* power-up, and the ac analysis then starts from power-up as well.
let attempt = 0
let running = 0
while running = 0 and attempt < 2
  if attempt = 1
    echo "operating point missed the running state; solving it again from power-up"
    optran 0 0 0 100n 400u 0
  end
  op
  let a1_input_mv = abs(v(xcore.a2) - v(b3)) * 1e3
  let a2_input_mv = abs(v(xcore.x) - v(a1)) * 1e3
  let r1_ratio = (v(b3) - v(b2)) / (2 * 8.617333e-5 * (v(temp_c) + 273.15) * ln(8))
  echo "A1 input $&a1_input_mv mV, A2 input $&a2_input_mv mV, R1 over 2 kT/q ln 8 $&r1_ratio"
  if a1_input_mv < 2 and a2_input_mv < 2 and abs(r1_ratio - 1) < 0.1
    let running = 1
  end
  let attempt = attempt + 1
end
let core_r1_v = v(b3) - v(b2)
echo "core_r1_v = $&core_r1_v"
if running = 0
  echo "core is not running, even from power-up"
  quit
end

ac dec 20 100 10meg
let rej = -db(v(vref))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1meg_db find rej at=1meg

* Write the curve for the datasheet
wrdata psrr_curve.txt rej
.endc
.end
