jabtrim idle current

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies with their own sense sources
vdd vdd_src 0 {vdd}
vsense_vdd vdd_src vdd 0
vddd vddd_src 0 {vddd}
vsense_vddd vddd_src vddd 0

* Mux off
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/static_trim.spice
.include $ROOT/benches/macro_setup.spice

* Temperature on a node, for the check of R1
btemp temp_c 0 v=temper

.control
set num_threads=1
save v(vref) i(vsense_vdd) i(vsense_vddd) v(xdut.a1) v(xdut.xcore.a2) v(xdut.b3) v(xdut.b2) v(xdut.xcore.x) v(temp_c)

* Start from power-up, not from a solved operating point
* After 9 minutes of stepping, the solved point landed in a low state at
* slow_cold (R1 17.9 mV, VREF 1.45 V) and at the two cold crossings. A 400 us
* power-up transient from all nodes at zero reaches the running state at
* every corner and crossing in about 40 s.
optran 0 0 0 100n 400u 0
tran 50n 60u

* Check both loops and R1 over the whole run before any figure is printed
let a1_input_mv = vecmax(abs(v(xdut.xcore.a2) - v(xdut.b3))) * 1e3
let a2_input_mv = vecmax(abs(v(xdut.xcore.x) - v(xdut.a1))) * 1e3
let r1_ideal = 2 * 8.617333e-5 * (v(temp_c) + 273.15) * ln(8)
let r1_ratio = (v(xdut.b3) - v(xdut.b2)) / r1_ideal
let r1_error = vecmax(abs(r1_ratio - 1))
let core_r1_v = vecmin(v(xdut.b3) - v(xdut.b2))
echo "core_r1_v = $&core_r1_v"
echo "core_a1_input_mv = $&a1_input_mv"
echo "core_a2_input_mv = $&a2_input_mv"
echo "core_r1_error = $&r1_error"
if a1_input_mv > 2 or a2_input_mv > 2 or r1_error > 0.1
  echo "core is not running: A1 input $&a1_input_mv mV, A2 input $&a2_input_mv mV, R1 off by $&r1_error"
  quit
end
meas tran idd_a avg i(vsense_vdd) from=40u to=60u
meas tran iddd_a avg i(vsense_vddd) from=40u to=60u
meas tran vref_end find v(vref) at=60u
let idd_ua = (idd_a + iddd_a) * 1e6
let iddd_ua = iddd_a * 1e6
echo "vref_v = $&vref_end"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
