jabtrim supply rejection

.include $ROOT/spice/bandgap_core.spice

vdd vdd 0 dc {vdd} ac 1

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core
.include $ROOT/benches/core_setup.spice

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

ac dec 20 100 10meg
let rej = -db(v(vref))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1meg_db find rej at=1meg
.endc
.end
