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
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/macro_nodeset.spice

.control
set num_threads=1
save v(vref) i(vsense_vdd) i(vsense_vddd) v(xdut.b3) v(xdut.b2)
tran 50n 60u

* Check that the core ran through the whole run before any figure is printed
let r1_run = v(xdut.b3) - v(xdut.b2)
let core_r1_v = vecmin(r1_run)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core stopped, R1 fell to $&core_r1_v V"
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
