jabtrim recovery from supply dips

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supply dips of rising depth and length from the running state, 1 us edges,
* each followed by 200 us of recovery: 2.0 V for 20 us, 1.0 V for 20 us, 0 V
* for 5 us, 0 V for 100 us
vdd vdd 0 pwl(0 {vdd}
+ 100u {vdd} 101u 2.0 121u 2.0 122u {vdd}
+ 350u {vdd} 351u 1.0 371u 1.0 372u {vdd}
+ 600u {vdd} 601u 0 606u 0 607u {vdd}
+ 850u {vdd} 851u 0 951u 0 952u {vdd})
vddd vddd 0 {vddd}

* Register held in reset, so every mux gate is open
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/static_trim.spice
.include $ROOT/benches/macro_setup.spice

* Start from the operating point, hinted into the running state
* A power-up from zero took half of the run at slow_cold, where the core rings
* for about 150 us on the way up. The startup bench covers the power-up.
.include $ROOT/benches/macro_nodeset.spice

* Bench temperature in C on node tk
btk tk 0 v=temper

* Put 1 Tohm and 10 fF from every node to ground, and solve with the sparse solver
* Started from the operating point, the run stopped with a too small timestep
* on the return from the last dip at slow_cold in most runs without the
* capacitance, and with 1 fF on the return from the 1.0 V dip at tt, at the
* level shifters' detector node. With 10 fF it ran through at tt, slow_cold
* and fast_hot and at 3.6 V. The 1 Tohm is that of the KLU benches.
.option rshunt=1e12 cshunt=1e-14

* Tighten the truncation error. With the default trtol the run stopped with a
* too small timestep at an npn13G2 of the extracted array, on the return from
* the last dip at slow_cold with 3.6 V.
.option trtol=1

.control
set num_threads=1
save v(vref) v(vdd) v(tk) v(xdut.b3) v(xdut.b2) v(xdut.a1) v(xdut.xcore.a2) v(xdut.xcore.x) v(xdut.xcore.sense) v(xdut.pb) v(xdut.xcore.pc) v(xdut.xcore.nbias)
* Let the step grow to 1 us on the flat stretches
tran 0.1u 1150u 0 1u

* Check the operating point, the run's first point, for the running state
* The state counts as off until its check computes, so a failed solve stops the bench.
let r1_ideal = 2 * 8.617333e-5 * (v(tk)[0] + 273.15) * ln(8)
let r1_ratio = (v(xdut.b3)[0] - v(xdut.b2)[0]) / r1_ideal
let loop_err = abs(v(xdut.xcore.a2)[0] - v(xdut.b3)[0]) + abs(v(xdut.xcore.x)[0] - v(xdut.a1)[0])
let off_state = 1
let off_state = (r1_ratio lt 0.9) + (r1_ratio gt 1.1) + (loop_err gt 2m)
if off_state > 0
  echo "core is not running: R1 at $&r1_ratio of 2 delta-VBE, loops off by $&loop_err V"
  quit
end
let core_r1_v = v(xdut.b3)[0] - v(xdut.b2)[0]
echo "core_r1_v = $&core_r1_v"

* VREF just before each dip and 200 us after it
meas tran before1 find v(vref) at=99u
meas tran after1 find v(vref) at=322u
meas tran before2 find v(vref) at=349u
meas tran after2 find v(vref) at=572u
meas tran before3 find v(vref) at=599u
meas tran after3 find v(vref) at=807u
meas tran before4 find v(vref) at=849u
meas tran after4 find v(vref) at=1150u
let errors = vector(4)
let errors[0] = abs(after1 - before1) * 1e3
let errors[1] = abs(after2 - before2) * 1e3
let errors[2] = abs(after3 - before3) * 1e3
let errors[3] = abs(after4 - before4) * 1e3
let afters = vector(4)
let afters[0] = after1
let afters[1] = after2
let afters[2] = after3
let afters[3] = after4
let dip_err_mv = vecmax(errors)

* A VREF outside the function window after any dip counts as 1000 mV
if vecmin(afters) < 1.19375 or vecmax(afters) > 1.30625
  let dip_err_mv = 1000
end
echo "dip_err_mv = $&dip_err_mv"
.endc
.end
