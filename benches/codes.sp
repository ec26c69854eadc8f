jabtrim test port codes

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Middle trim code, tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice
.include $ROOT/benches/macro_nodeset.spice

* Tester: reset, then 010, 011, 100, 011, 101, 011 and 010, each after the last,
* then PB (011) for 80 us and, after 100, for 500 us
* At slow_cold the pin needs over 300 us to fall to PB through the tester's
* 10 Mohm and 50 pF, so the second hold is long enough to settle at every corner.
* The pwl lines are written by benches/tester_pwl.py 010@10 011@35 100@60 011@85 101@110 011@135 010@160 011@185 100@265 011@290 100@790
vtrst trst_src 0 pwl(0 0 2u 0 2.002u {vddd})
vtck tck_src 0 pwl(0.0n 0 10000.0n 0 10002.0n {vddd} 10050.0n {vddd} 10052.0n 0 10100.0n 0
+ 10102.0n {vddd} 10150.0n {vddd} 10152.0n 0 10200.0n 0 10202.0n {vddd} 10250.0n {vddd} 10252.0n 0
+ 10300.0n 0 10302.0n {vddd} 10350.0n {vddd} 10352.0n 0 35000.0n 0 35002.0n {vddd} 35050.0n {vddd}
+ 35052.0n 0 35100.0n 0 35102.0n {vddd} 35150.0n {vddd} 35152.0n 0 35200.0n 0 35202.0n {vddd}
+ 35250.0n {vddd} 35252.0n 0 35300.0n 0 35302.0n {vddd} 35350.0n {vddd} 35352.0n 0 60000.0n 0
+ 60002.0n {vddd} 60050.0n {vddd} 60052.0n 0 60100.0n 0 60102.0n {vddd} 60150.0n {vddd} 60152.0n 0
+ 60200.0n 0 60202.0n {vddd} 60250.0n {vddd} 60252.0n 0 60300.0n 0 60302.0n {vddd} 60350.0n {vddd}
+ 60352.0n 0 85000.0n 0 85002.0n {vddd} 85050.0n {vddd} 85052.0n 0 85100.0n 0 85102.0n {vddd}
+ 85150.0n {vddd} 85152.0n 0 85200.0n 0 85202.0n {vddd} 85250.0n {vddd} 85252.0n 0 85300.0n 0
+ 85302.0n {vddd} 85350.0n {vddd} 85352.0n 0 110000.0n 0 110002.0n {vddd} 110050.0n {vddd}
+ 110052.0n 0 110100.0n 0 110102.0n {vddd} 110150.0n {vddd} 110152.0n 0 110200.0n 0
+ 110202.0n {vddd} 110250.0n {vddd} 110252.0n 0 110300.0n 0 110302.0n {vddd} 110350.0n {vddd}
+ 110352.0n 0 135000.0n 0 135002.0n {vddd} 135050.0n {vddd} 135052.0n 0 135100.0n 0
+ 135102.0n {vddd} 135150.0n {vddd} 135152.0n 0 135200.0n 0 135202.0n {vddd} 135250.0n {vddd}
+ 135252.0n 0 135300.0n 0 135302.0n {vddd} 135350.0n {vddd} 135352.0n 0 160000.0n 0
+ 160002.0n {vddd} 160050.0n {vddd} 160052.0n 0 160100.0n 0 160102.0n {vddd} 160150.0n {vddd}
+ 160152.0n 0 160200.0n 0 160202.0n {vddd} 160250.0n {vddd} 160252.0n 0 160300.0n 0
+ 160302.0n {vddd} 160350.0n {vddd} 160352.0n 0 185000.0n 0 185002.0n {vddd} 185050.0n {vddd}
+ 185052.0n 0 185100.0n 0 185102.0n {vddd} 185150.0n {vddd} 185152.0n 0 185200.0n 0
+ 185202.0n {vddd} 185250.0n {vddd} 185252.0n 0 185300.0n 0 185302.0n {vddd} 185350.0n {vddd}
+ 185352.0n 0 265000.0n 0 265002.0n {vddd} 265050.0n {vddd} 265052.0n 0 265100.0n 0
+ 265102.0n {vddd} 265150.0n {vddd} 265152.0n 0 265200.0n 0 265202.0n {vddd} 265250.0n {vddd}
+ 265252.0n 0 265300.0n 0 265302.0n {vddd} 265350.0n {vddd} 265352.0n 0 290000.0n 0
+ 290002.0n {vddd} 290050.0n {vddd} 290052.0n 0 290100.0n 0 290102.0n {vddd} 290150.0n {vddd}
+ 290152.0n 0 290200.0n 0 290202.0n {vddd} 290250.0n {vddd} 290252.0n 0 290300.0n 0
+ 290302.0n {vddd} 290350.0n {vddd} 290352.0n 0 790000.0n 0 790002.0n {vddd} 790050.0n {vddd}
+ 790052.0n 0 790100.0n 0 790102.0n {vddd} 790150.0n {vddd} 790152.0n 0 790200.0n 0
+ 790202.0n {vddd} 790250.0n {vddd} 790252.0n 0 790300.0n 0 790302.0n {vddd} 790350.0n {vddd}
+ 790352.0n 0)
vtdi tdi_src 0 pwl(0.0n 0 9950.0n 0 9952.0n 0 10050.0n 0 10052.0n {vddd} 10150.0n {vddd} 10152.0n 0
+ 10250.0n 0 10252.0n 0 34950.0n 0 34952.0n 0 35050.0n 0 35052.0n {vddd} 35150.0n {vddd}
+ 35152.0n {vddd} 35250.0n {vddd} 35252.0n 0 59950.0n 0 59952.0n {vddd} 60050.0n {vddd} 60052.0n 0
+ 60150.0n 0 60152.0n 0 60250.0n 0 60252.0n 0 84950.0n 0 84952.0n 0 85050.0n 0 85052.0n {vddd}
+ 85150.0n {vddd} 85152.0n {vddd} 85250.0n {vddd} 85252.0n 0 109950.0n 0 109952.0n {vddd}
+ 110050.0n {vddd} 110052.0n 0 110150.0n 0 110152.0n {vddd} 110250.0n {vddd} 110252.0n 0
+ 134950.0n 0 134952.0n 0 135050.0n 0 135052.0n {vddd} 135150.0n {vddd} 135152.0n {vddd}
+ 135250.0n {vddd} 135252.0n 0 159950.0n 0 159952.0n 0 160050.0n 0 160052.0n {vddd}
+ 160150.0n {vddd} 160152.0n 0 160250.0n 0 160252.0n 0 184950.0n 0 184952.0n 0 185050.0n 0
+ 185052.0n {vddd} 185150.0n {vddd} 185152.0n {vddd} 185250.0n {vddd} 185252.0n 0 264950.0n 0
+ 264952.0n {vddd} 265050.0n {vddd} 265052.0n 0 265150.0n 0 265152.0n 0 265250.0n 0 265252.0n 0
+ 289950.0n 0 289952.0n 0 290050.0n 0 290052.0n {vddd} 290150.0n {vddd} 290152.0n {vddd}
+ 290250.0n {vddd} 290252.0n 0 789950.0n 0 789952.0n {vddd} 790050.0n {vddd} 790052.0n 0
+ 790150.0n 0 790152.0n 0 790250.0n 0 790252.0n 0)
vtld tld_src 0 pwl(0.0n 0 10250.0n 0 10252.0n {vddd} 10350.0n {vddd} 10352.0n 0 35250.0n 0
+ 35252.0n {vddd} 35350.0n {vddd} 35352.0n 0 60250.0n 0 60252.0n {vddd} 60350.0n {vddd} 60352.0n 0
+ 85250.0n 0 85252.0n {vddd} 85350.0n {vddd} 85352.0n 0 110250.0n 0 110252.0n {vddd}
+ 110350.0n {vddd} 110352.0n 0 135250.0n 0 135252.0n {vddd} 135350.0n {vddd} 135352.0n 0
+ 160250.0n 0 160252.0n {vddd} 160350.0n {vddd} 160352.0n 0 185250.0n 0 185252.0n {vddd}
+ 185350.0n {vddd} 185352.0n 0 265250.0n 0 265252.0n {vddd} 265350.0n {vddd} 265352.0n 0
+ 290250.0n 0 290252.0n {vddd} 290350.0n {vddd} 290352.0n 0 790250.0n 0 790252.0n {vddd}
+ 790350.0n {vddd} 790352.0n 0)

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
save v(vref) v(atest) v(xdut.b3) v(xdut.b2) v(xdut.pb)
tran 20n 820u

* Check that the core ran through the whole run before any figure is printed
let r1_run = v(xdut.b3) - v(xdut.b2)
let core_r1_v = vecmin(r1_run)
echo "core_r1_v = $&core_r1_v"
if core_r1_v < 0.06
  echo "core stopped, R1 fell to $&core_r1_v V"
  quit
end

* VREF must hold while every code is selected after a pin at 0 V or at PB
meas tran vref_start find v(vref) at=10.25u
meas tran vref_min min v(vref) from=10u to=185u
meas tran vref_max max v(vref) from=10u to=185u
let low = (vref_start - vref_min) * 1e3
let high = (vref_max - vref_start) * 1e3
let shifts = vector(2)
let shifts[0] = low
let shifts[1] = high
let vref_hold_mv = vecmax(shifts)
echo "vref_v = $&vref_start"
echo "vref_hold_mv = $&vref_hold_mv"

* PB must be on the pin before each release, and settled on it before the second
meas tran pin1 find v(atest) at=264.9u
meas tran pb1 find v(xdut.pb) at=264.9u
meas tran pin2 find v(atest) at=789.9u
meas tran pb2 find v(xdut.pb) at=789.9u
let pin_over_pb_80_mv = (pin1 - pb1) * 1e3
let pin_over_pb_500_mv = (pin2 - pb2) * 1e3
echo "pin_over_pb_80_mv = $&pin_over_pb_80_mv"
echo "pin_over_pb_500_mv = $&pin_over_pb_500_mv"
if pin_over_pb_80_mv < -10 or pin_over_pb_500_mv < -10 or pin_over_pb_500_mv > 10
  echo "PB was not on the pin before a release, or had not settled before the second"
  quit
end

* VREF move after each release of PB, against VREF just before it
meas tran before1 find v(vref) at=264.9u
meas tran min1 min v(vref) from=265u to=290u
meas tran max1 max v(vref) from=265u to=290u
meas tran before2 find v(vref) at=789.9u
meas tran min2 min v(vref) from=790u to=820u
meas tran max2 max v(vref) from=790u to=820u
let moves = vector(4)
let moves[0] = before1 - min1
let moves[1] = max1 - before1
let moves[2] = before2 - min2
let moves[3] = max2 - before2
let release_80_mv = 1e3 * vecmax(moves[0,1])
let release_500_mv = 1e3 * vecmax(moves[2,3])
let release_mv = 1e3 * vecmax(moves)
echo "release_80_mv = $&release_80_mv"
echo "release_500_mv = $&release_500_mv"
echo "release_mv = $&release_mv"
.endc
.end
