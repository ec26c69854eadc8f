jabtrim recovery from supply dips

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Power-up over 100 us, then supply dips of rising depth and length, 1 us
* edges, each followed by 200 us of recovery: 2.0 V for 20 us, 1.0 V for
* 20 us, 0 V for 5 us, 0 V for 100 us
vdd vdd 0 pwl(0 0 100u {vdd}
+ 400u {vdd} 401u 2.0 421u 2.0 422u {vdd}
+ 650u {vdd} 651u 1.0 671u 1.0 672u {vdd}
+ 900u {vdd} 901u 0 906u 0 907u {vdd}
+ 1150u {vdd} 1151u 0 1251u 0 1252u {vdd})
* vddd rises with vdd. Held at its level from the first instant under uic,
* it stopped the run at 1 ns once the shifters had their loss detectors.
vddd vddd 0 pwl(0 0 100u {vddd})

* Register held in reset, so every mux gate is open
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/static_trim.spice
.include $ROOT/benches/macro_setup.spice
* Sparse solver with 1 Tohm to ground. With KLU the return from the last dip
* stopped at slow_cold with 3.6 V even at a 50 ns step.
.option rshunt=1e12

* Tighten the truncation error. With the default trtol the run stopped with a
* too small timestep at an npn13G2 of the extracted array, on the return from
* the last dip at slow_cold with 3.6 V.
.option trtol=1

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.b3) v(xdut.b2) v(xdut.xcore.sense) v(xdut.pb) v(xdut.xcore.pc) v(xdut.xcore.nbias)
* Limit the step to 50 ns. With 1 us steps the run stopped at an npn13G2 of
* the extracted array with a too small timestep, during the power-up at
* slow_cold and fast_hot, and with 0.1 us on the return from the last dip at
* slow_cold once the shifters had their loss detectors.
tran 50n 1450u 0 50n uic

* Check the power-up, then VREF just before each dip and 200 us after it
let r1_run = v(xdut.b3) - v(xdut.b2)
meas tran core_r1_v find r1_run at=399u
if core_r1_v < 0.06
  echo "core did not start, R1 holds $&core_r1_v V"
  quit
end
meas tran before1 find v(vref) at=399u
meas tran after1 find v(vref) at=622u
meas tran before2 find v(vref) at=649u
meas tran after2 find v(vref) at=872u
meas tran before3 find v(vref) at=899u
meas tran after3 find v(vref) at=1107u
meas tran before4 find v(vref) at=1149u
meas tran after4 find v(vref) at=1450u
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
