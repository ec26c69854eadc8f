jabtrim supply ripple

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supply square wave through 10 ohms, vddd steady
* Add the square wave on top of the DC supply, so that the operating point is the idle bench's one
vdd vdd_dc 0 {vdd}
vsquare vdd_src vdd_dc pulse(0 0.1 0 1n 1n 24n 50n)
rsupply vdd_src vdd 10
vddd vddd 0 {vddd}

* Mux off
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/static_trim.spice
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice
.include $ROOT/benches/macro_nodeset.spice

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.b3) v(xdut.b2)
tran 0.1n 2u 0 0.2n

* Check that the core ran through the whole run before any figure is printed
let r1_run = v(xdut.b3) - v(xdut.b2)
let core_r1_v = vecmin(r1_run)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core stopped, R1 fell to $&core_r1_v V"
  quit
end
meas tran vref_max max v(vref) from=1u to=2u
meas tran vref_min min v(vref) from=1u to=2u
meas tran vdd_max max v(vdd) from=1u to=2u
meas tran vdd_min min v(vdd) from=1u to=2u
let vref_pp_mv = (vref_max - vref_min) * 1e3
let vdd_pp_mv = (vdd_max - vdd_min) * 1e3
echo "vdd_pp_mv = $&vdd_pp_mv"
echo "vref_pp_mv = $&vref_pp_mv"
.endc
.end
