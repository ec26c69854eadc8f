jabtrim loop 1 gain

.include $ROOT/build/benches/core_probe.spice

vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 core_probe
.include $ROOT/benches/core_setup.spice

.control
set num_threads=1

* Break loop 1 at A1's output, loop 2 closed
alter @v.xcore.vinj1[acmag]=1
ac dec 40 10 100meg
let loop = -v(xcore.pb_out) / v(pb)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac gain_dc_db find loop_db at=10
let pm = 180 + ph_ugf
let ugf_mhz = ugf_hz / 1e6
echo "loop_gain_db = $&gain_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
