jabtrim PB released from the test pin after long readings

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Middle trim code, tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice
.include $ROOT/benches/macro_nodeset.spice

* Tester: reset, then 010, 011 for 80 us, 100, 011 for 190 us and 100
* The pwl lines are written by benches/tester_pwl.py 010@10 011@35 100@115 011@140 100@330
vtrst trst_src 0 pwl(0 0 2u 0 2.002u {vddd})
vtck tck_src 0 pwl(0.0n 0 10000.0n 0 10002.0n {vddd} 10050.0n {vddd} 10052.0n 0 10100.0n 0
+ 10102.0n {vddd} 10150.0n {vddd} 10152.0n 0 10200.0n 0 10202.0n {vddd} 10250.0n {vddd} 10252.0n 0
+ 10300.0n 0 10302.0n {vddd} 10350.0n {vddd} 10352.0n 0 35000.0n 0 35002.0n {vddd} 35050.0n {vddd}
+ 35052.0n 0 35100.0n 0 35102.0n {vddd} 35150.0n {vddd} 35152.0n 0 35200.0n 0 35202.0n {vddd}
+ 35250.0n {vddd} 35252.0n 0 35300.0n 0 35302.0n {vddd} 35350.0n {vddd} 35352.0n 0 115000.0n 0
+ 115002.0n {vddd} 115050.0n {vddd} 115052.0n 0 115100.0n 0 115102.0n {vddd} 115150.0n {vddd}
+ 115152.0n 0 115200.0n 0 115202.0n {vddd} 115250.0n {vddd} 115252.0n 0 115300.0n 0
+ 115302.0n {vddd} 115350.0n {vddd} 115352.0n 0 140000.0n 0 140002.0n {vddd} 140050.0n {vddd}
+ 140052.0n 0 140100.0n 0 140102.0n {vddd} 140150.0n {vddd} 140152.0n 0 140200.0n 0
+ 140202.0n {vddd} 140250.0n {vddd} 140252.0n 0 140300.0n 0 140302.0n {vddd} 140350.0n {vddd}
+ 140352.0n 0 330000.0n 0 330002.0n {vddd} 330050.0n {vddd} 330052.0n 0 330100.0n 0
+ 330102.0n {vddd} 330150.0n {vddd} 330152.0n 0 330200.0n 0 330202.0n {vddd} 330250.0n {vddd}
+ 330252.0n 0 330300.0n 0 330302.0n {vddd} 330350.0n {vddd} 330352.0n 0)
vtdi tdi_src 0 pwl(0.0n 0 9950.0n 0 9952.0n 0 10050.0n 0 10052.0n {vddd} 10150.0n {vddd} 10152.0n 0
+ 10250.0n 0 10252.0n 0 34950.0n 0 34952.0n 0 35050.0n 0 35052.0n {vddd} 35150.0n {vddd}
+ 35152.0n {vddd} 35250.0n {vddd} 35252.0n 0 114950.0n 0 114952.0n {vddd} 115050.0n {vddd}
+ 115052.0n 0 115150.0n 0 115152.0n 0 115250.0n 0 115252.0n 0 139950.0n 0 139952.0n 0 140050.0n 0
+ 140052.0n {vddd} 140150.0n {vddd} 140152.0n {vddd} 140250.0n {vddd} 140252.0n 0 329950.0n 0
+ 329952.0n {vddd} 330050.0n {vddd} 330052.0n 0 330150.0n 0 330152.0n 0 330250.0n 0 330252.0n 0)
vtld tld_src 0 pwl(0.0n 0 10250.0n 0 10252.0n {vddd} 10350.0n {vddd} 10352.0n 0 35250.0n 0
+ 35252.0n {vddd} 35350.0n {vddd} 35352.0n 0 115250.0n 0 115252.0n {vddd} 115350.0n {vddd}
+ 115352.0n 0 140250.0n 0 140252.0n {vddd} 140350.0n {vddd} 140352.0n 0 330250.0n 0
+ 330252.0n {vddd} 330350.0n {vddd} 330352.0n 0)

* Register in Icarus, behind the tester's pins and the register's output bridges
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_register.vvp"]
.include $ROOT/benches/register_cosim.spice

* Register output drive
rsel0 sel0_src sel0 500
rsel1 sel1_src sel1 500
rsel2 sel2_src sel2 500
rsel3 sel3_src sel3 500
rsel4 sel4_src sel4 500

.control
set num_threads=1
save v(vref) v(atest) v(xdut.b3) v(xdut.b2)
tran 20n 360u

* Check that the core ran through the whole run before any figure is printed
let r1_run = v(xdut.b3) - v(xdut.b2)
let core_r1_v = vecmin(r1_run)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core stopped, R1 fell to $&core_r1_v V"
  quit
end

* VREF move after each deselect of PB, against VREF just before it
* The first release comes while the pin still follows PB down its ramp, the
* second after the pin has settled on PB.
meas tran before1 find v(vref) at=114.9u
meas tran min1 min v(vref) from=115u to=140u
meas tran max1 max v(vref) from=115u to=140u
meas tran before2 find v(vref) at=329.9u
meas tran min2 min v(vref) from=330u to=360u
meas tran max2 max v(vref) from=330u to=360u
let moves = vector(4)
let moves[0] = before1 - min1
let moves[1] = max1 - before1
let moves[2] = before2 - min2
let moves[3] = max2 - before2
let release_80_mv = 1e3 * vecmax(moves[0,1])
let release_190_mv = 1e3 * vecmax(moves[2,3])
let release_mv = 1e3 * vecmax(moves)
echo "vref_v = $&before1"
echo "release_80_mv = $&release_80_mv"
echo "release_190_mv = $&release_190_mv"
echo "release_mv = $&release_mv"
.endc
.end
