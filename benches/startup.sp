jabtrim start-up from a supply ramp

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* vdd ramps over 1 ms, vddd arrives 100 us after it, reset released after vddd
vdd vdd 0 pwl(0 0 1m {vdd})
vddd vddd 0 pwl(0 0 1.1m 0 1.11m {vddd})
vtrst trst_src 0 pwl(0 0 1.15m 0 1.15m 0 1.152m {vddd})
vtck tck_src 0 0
vtdi tdi_src 0 0
vtld tld_src 0 0

* Register in Icarus
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_register.vvp"]
.include $ROOT/benches/register_cosim.spice

* The register's outputs have no drive before vddd is up
xbs0 sel0 sel0_src vddd 0 sg13g2_buf_1
xbs1 sel1 sel1_src vddd 0 sg13g2_buf_1
xbs2 sel2 sel2_src vddd 0 sg13g2_buf_1
xbs3 sel3 sel3_src vddd 0 sg13g2_buf_1
xbs4 sel4 sel4_src vddd 0 sg13g2_buf_1
xbt0 trim0 trim0_src vddd 0 sg13g2_buf_1
xbt1 trim1 trim1_src vddd 0 sg13g2_buf_1
xbt2 trim2 trim2_src vddd 0 sg13g2_buf_1
xbt3 trim3 trim3_src vddd 0 sg13g2_buf_1
xbt4 trim4 trim4_src vddd 0 sg13g2_buf_1

* Tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.a1) v(xdut.xcore.a2) v(xdut.b2) v(xdut.xcore.b1) v(xdut.xcore.e5) v(xdut.en0) v(xdut.t4)
tran 0.2u 2.1m 0 1u uic

* Write the ramp for the datasheet
wrdata startup_wave.txt v(vdd) v(vref)

* Largest collector-emitter voltage of the stack devices over the run
let vce_q1 = vecmax(v(xdut.xcore.a2) - v(xdut.a1))
let vce_q2 = vecmax(v(xdut.a1))
let vce_q3 = vecmax(v(xdut.b2) - v(xdut.xcore.b1))
let vce_q4 = vecmax(v(xdut.xcore.b1))
let vce_q5 = vecmax(v(xdut.xcore.a2) - v(xdut.xcore.e5))
let vce_all = vector(5)
let vce_all[0] = vce_q1
let vce_all[1] = vce_q2
let vce_all[2] = vce_q3
let vce_all[3] = vce_q4
let vce_all[4] = vce_q5
let vce_peak_v = vecmax(vce_all)
echo "vce_peak_v = $&vce_peak_v"

* Settling after the end of the ramp, against the function window
meas tran vref_end find v(vref) at=2.1m
echo "vref_end_v = $&vref_end"
if vref_end < 1.19375 or vref_end > 1.30625
  let settle_us = 1100
else
  let error = abs(v(vref) - vref_end)
  meas tran t_last when error=1m cross=last
  let settle_us = (t_last - 1m) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
end
echo "settle_us = $&settle_us"
.endc
.end
