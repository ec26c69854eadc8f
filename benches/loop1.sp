jabtrim loop 1 gain

.include $ROOT/build/benches/core_probe.spice

vdd vdd 0 {vdd}

* Core at the middle trim code
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 core_probe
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

* Break loop 1 at A1's output, loop 2 closed: voltage, then current injection
alter @v.xcore.vinj1[acmag]=1
ac dec 40 10 100meg
let tv = -v(xcore.pb_out) / v(pb)
alter @v.xcore.vinj1[acmag]=0
alter @i.xcore.iinj1[acmag]=1
ac dec 40 10 100meg
let iy = i(v.xcore.vinj1)
let ti = iy / (1 - iy)
let tv = ac1.tv

* Combine the two after Middlebrook, and keep the voltage-only reading beside it
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_ph = 180 / pi * cph(tv)
let ph_ugf = -1000
let tv_ph_ugf = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac gain_dc_db find loop_db at=10
meas ac tv_ph_ugf find tv_ph when tv_db=0 fall=1
let pm = 180 + ph_ugf
let pm_voltage = 180 + tv_ph_ugf
let ugf_mhz = ugf_hz / 1e6
echo "loop_gain_db = $&gain_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_voltage_only_deg = $&pm_voltage"
echo "pm_deg = $&pm"
.endc
.end
