jabtrim macro test port sequence

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice
.include $ROOT/benches/macro_nodeset.spice

* Tester: reset, then 001 with the static trim pins, then 011 and 001 through
* the override at the same middle code 10000
* The pwl lines are written by benches/tester_pwl.py 001010000@9.4 011110000@39.4 001110000@59.4
vtrst trst_src 0 pwl(0 0 2u 0 2.002u {vddd})
vtck tck_src 0 pwl(0.0n 0 9400.0n 0 9402.0n {vddd} 9450.0n {vddd} 9452.0n 0 9500.0n 0
+ 9502.0n {vddd} 9550.0n {vddd} 9552.0n 0 9600.0n 0 9602.0n {vddd} 9650.0n {vddd} 9652.0n 0
+ 9700.0n 0 9702.0n {vddd} 9750.0n {vddd} 9752.0n 0 9800.0n 0 9802.0n {vddd} 9850.0n {vddd}
+ 9852.0n 0 9900.0n 0 9902.0n {vddd} 9950.0n {vddd} 9952.0n 0 10000.0n 0 10002.0n {vddd}
+ 10050.0n {vddd} 10052.0n 0 10100.0n 0 10102.0n {vddd} 10150.0n {vddd} 10152.0n 0 10200.0n 0
+ 10202.0n {vddd} 10250.0n {vddd} 10252.0n 0 10300.0n 0 10302.0n {vddd} 10350.0n {vddd} 10352.0n 0
+ 39400.0n 0 39402.0n {vddd} 39450.0n {vddd} 39452.0n 0 39500.0n 0 39502.0n {vddd} 39550.0n {vddd}
+ 39552.0n 0 39600.0n 0 39602.0n {vddd} 39650.0n {vddd} 39652.0n 0 39700.0n 0 39702.0n {vddd}
+ 39750.0n {vddd} 39752.0n 0 39800.0n 0 39802.0n {vddd} 39850.0n {vddd} 39852.0n 0 39900.0n 0
+ 39902.0n {vddd} 39950.0n {vddd} 39952.0n 0 40000.0n 0 40002.0n {vddd} 40050.0n {vddd} 40052.0n 0
+ 40100.0n 0 40102.0n {vddd} 40150.0n {vddd} 40152.0n 0 40200.0n 0 40202.0n {vddd} 40250.0n {vddd}
+ 40252.0n 0 40300.0n 0 40302.0n {vddd} 40350.0n {vddd} 40352.0n 0 59400.0n 0 59402.0n {vddd}
+ 59450.0n {vddd} 59452.0n 0 59500.0n 0 59502.0n {vddd} 59550.0n {vddd} 59552.0n 0 59600.0n 0
+ 59602.0n {vddd} 59650.0n {vddd} 59652.0n 0 59700.0n 0 59702.0n {vddd} 59750.0n {vddd} 59752.0n 0
+ 59800.0n 0 59802.0n {vddd} 59850.0n {vddd} 59852.0n 0 59900.0n 0 59902.0n {vddd} 59950.0n {vddd}
+ 59952.0n 0 60000.0n 0 60002.0n {vddd} 60050.0n {vddd} 60052.0n 0 60100.0n 0 60102.0n {vddd}
+ 60150.0n {vddd} 60152.0n 0 60200.0n 0 60202.0n {vddd} 60250.0n {vddd} 60252.0n 0 60300.0n 0
+ 60302.0n {vddd} 60350.0n {vddd} 60352.0n 0)
vtdi tdi_src 0 pwl(0.0n 0 9350.0n 0 9352.0n 0 9450.0n 0 9452.0n 0 9550.0n 0 9552.0n {vddd}
+ 9650.0n {vddd} 9652.0n 0 9750.0n 0 9752.0n {vddd} 9850.0n {vddd} 9852.0n 0 9950.0n 0 9952.0n 0
+ 10050.0n 0 10052.0n 0 10150.0n 0 10152.0n 0 10250.0n 0 10252.0n 0 39350.0n 0 39352.0n 0
+ 39450.0n 0 39452.0n {vddd} 39550.0n {vddd} 39552.0n {vddd} 39650.0n {vddd} 39652.0n {vddd}
+ 39750.0n {vddd} 39752.0n {vddd} 39850.0n {vddd} 39852.0n 0 39950.0n 0 39952.0n 0 40050.0n 0
+ 40052.0n 0 40150.0n 0 40152.0n 0 40250.0n 0 40252.0n 0 59350.0n 0 59352.0n 0 59450.0n 0
+ 59452.0n 0 59550.0n 0 59552.0n {vddd} 59650.0n {vddd} 59652.0n {vddd} 59750.0n {vddd}
+ 59752.0n {vddd} 59850.0n {vddd} 59852.0n 0 59950.0n 0 59952.0n 0 60050.0n 0 60052.0n 0 60150.0n 0
+ 60152.0n 0 60250.0n 0 60252.0n 0)
vtld tld_src 0 pwl(0.0n 0 10250.0n 0 10252.0n {vddd} 10350.0n {vddd} 10352.0n 0 40250.0n 0
+ 40252.0n {vddd} 40350.0n {vddd} 40352.0n 0 60250.0n 0 60252.0n {vddd} 60350.0n {vddd} 60352.0n 0)

* Register in Icarus, behind the tester's pins and the register's output bridges
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_register.vvp"]
.include $ROOT/benches/register_cosim.spice

* Register output drive
rsel0 sel0_src sel0 500
rsel1 sel1_src sel1 500
rsel2 sel2_src sel2 500
rsel3 sel3_src sel3 500
rsel4 sel4_src sel4 500
rtrim0 trim0_src trim0 500
rtrim1 trim1_src trim1 500
rtrim2 trim2_src trim2 500
rtrim3 trim3_src trim3 500
rtrim4 trim4_src trim4 500

.control
set num_threads=1
save v(vref) v(atest) v(xdut.pb) v(xdut.a1) v(xdut.en0) v(xdut.en2) v(xdut.b3) v(xdut.b2)
tran 20n 81u

* Check that the core ran through the whole run before any figure is printed
let r1_run = v(xdut.b3) - v(xdut.b2)
let core_r1_v = vecmin(r1_run)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core stopped, R1 fell to $&core_r1_v V"
  quit
end

* Readings 20 us after each VREF load
meas tran vref_load1 find v(vref) at=10.25u
meas tran pin_read1 find v(atest) at=30.3u
meas tran vref_load3 find v(vref) at=60.25u
meas tran pin_read3 find v(atest) at=80.3u
meas tran vref_min min v(vref) from=10u to=81u
meas tran vref_max max v(vref) from=10u to=81u
let err1 = abs(pin_read1 - vref_load1) * 1e3
let err3 = abs(pin_read3 - vref_load3) * 1e3
let errs = vector(2)
let errs[0] = err1
let errs[1] = err3
let err = vecmax(errs)
let dip = (vref_load1 - vref_min) * 1e3

* Stop if the override at the middle code moved VREF by half a trim step
let override_mv = abs(vref_load3 - vref_load1) * 1e3
echo "override_move_mv = $&override_mv"
if override_mv > 1.9
  echo "the override moved VREF from where the static pins put it"
  quit
end
echo "vref_v = $&vref_load1"
echo "testpin_err1_mv = $&err1"
echo "testpin_err3_mv = $&err3"
echo "testpin_err_mv = $&err"
echo "vref_dip_mv = $&dip"
.endc
.end
