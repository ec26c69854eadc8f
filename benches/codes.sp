jabtrim test port codes

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice
.include $ROOT/benches/macro_nodeset.spice

* Tester: reset, then 010, 011, 100, 011, 101, 011 and 010, each after the last,
* then PB (011) for 80 us and, after 100, for 500 us
* At slow_cold the pin needs over 300 us to fall to PB through the tester's
* 10 Mohm and 50 pF, so the second hold is long enough to settle at every corner.
* Every frame leaves the override off, so the static trim pins stay in force.
* The pwl lines are written by benches/tester_pwl.py 010010000@9.4 011010000@34.4 100010000@59.4 011010000@84.4 101010000@109.4 011010000@134.4 010010000@159.4 011010000@184.4 100010000@264.4 011010000@289.4 100010000@789.4
vtrst trst_src 0 pwl(0 0 2u 0 2.002u {vddd})
vtck tck_src 0 pwl(0.0n 0 9400.0n 0 9402.0n {vddd} 9450.0n {vddd} 9452.0n 0 9500.0n 0
+ 9502.0n {vddd} 9550.0n {vddd} 9552.0n 0 9600.0n 0 9602.0n {vddd} 9650.0n {vddd} 9652.0n 0
+ 9700.0n 0 9702.0n {vddd} 9750.0n {vddd} 9752.0n 0 9800.0n 0 9802.0n {vddd} 9850.0n {vddd}
+ 9852.0n 0 9900.0n 0 9902.0n {vddd} 9950.0n {vddd} 9952.0n 0 10000.0n 0 10002.0n {vddd}
+ 10050.0n {vddd} 10052.0n 0 10100.0n 0 10102.0n {vddd} 10150.0n {vddd} 10152.0n 0 10200.0n 0
+ 10202.0n {vddd} 10250.0n {vddd} 10252.0n 0 10300.0n 0 10302.0n {vddd} 10350.0n {vddd} 10352.0n 0
+ 34400.0n 0 34402.0n {vddd} 34450.0n {vddd} 34452.0n 0 34500.0n 0 34502.0n {vddd} 34550.0n {vddd}
+ 34552.0n 0 34600.0n 0 34602.0n {vddd} 34650.0n {vddd} 34652.0n 0 34700.0n 0 34702.0n {vddd}
+ 34750.0n {vddd} 34752.0n 0 34800.0n 0 34802.0n {vddd} 34850.0n {vddd} 34852.0n 0 34900.0n 0
+ 34902.0n {vddd} 34950.0n {vddd} 34952.0n 0 35000.0n 0 35002.0n {vddd} 35050.0n {vddd} 35052.0n 0
+ 35100.0n 0 35102.0n {vddd} 35150.0n {vddd} 35152.0n 0 35200.0n 0 35202.0n {vddd} 35250.0n {vddd}
+ 35252.0n 0 35300.0n 0 35302.0n {vddd} 35350.0n {vddd} 35352.0n 0 59400.0n 0 59402.0n {vddd}
+ 59450.0n {vddd} 59452.0n 0 59500.0n 0 59502.0n {vddd} 59550.0n {vddd} 59552.0n 0 59600.0n 0
+ 59602.0n {vddd} 59650.0n {vddd} 59652.0n 0 59700.0n 0 59702.0n {vddd} 59750.0n {vddd} 59752.0n 0
+ 59800.0n 0 59802.0n {vddd} 59850.0n {vddd} 59852.0n 0 59900.0n 0 59902.0n {vddd} 59950.0n {vddd}
+ 59952.0n 0 60000.0n 0 60002.0n {vddd} 60050.0n {vddd} 60052.0n 0 60100.0n 0 60102.0n {vddd}
+ 60150.0n {vddd} 60152.0n 0 60200.0n 0 60202.0n {vddd} 60250.0n {vddd} 60252.0n 0 60300.0n 0
+ 60302.0n {vddd} 60350.0n {vddd} 60352.0n 0 84400.0n 0 84402.0n {vddd} 84450.0n {vddd} 84452.0n 0
+ 84500.0n 0 84502.0n {vddd} 84550.0n {vddd} 84552.0n 0 84600.0n 0 84602.0n {vddd} 84650.0n {vddd}
+ 84652.0n 0 84700.0n 0 84702.0n {vddd} 84750.0n {vddd} 84752.0n 0 84800.0n 0 84802.0n {vddd}
+ 84850.0n {vddd} 84852.0n 0 84900.0n 0 84902.0n {vddd} 84950.0n {vddd} 84952.0n 0 85000.0n 0
+ 85002.0n {vddd} 85050.0n {vddd} 85052.0n 0 85100.0n 0 85102.0n {vddd} 85150.0n {vddd} 85152.0n 0
+ 85200.0n 0 85202.0n {vddd} 85250.0n {vddd} 85252.0n 0 85300.0n 0 85302.0n {vddd} 85350.0n {vddd}
+ 85352.0n 0 109400.0n 0 109402.0n {vddd} 109450.0n {vddd} 109452.0n 0 109500.0n 0 109502.0n {vddd}
+ 109550.0n {vddd} 109552.0n 0 109600.0n 0 109602.0n {vddd} 109650.0n {vddd} 109652.0n 0
+ 109700.0n 0 109702.0n {vddd} 109750.0n {vddd} 109752.0n 0 109800.0n 0 109802.0n {vddd}
+ 109850.0n {vddd} 109852.0n 0 109900.0n 0 109902.0n {vddd} 109950.0n {vddd} 109952.0n 0
+ 110000.0n 0 110002.0n {vddd} 110050.0n {vddd} 110052.0n 0 110100.0n 0 110102.0n {vddd}
+ 110150.0n {vddd} 110152.0n 0 110200.0n 0 110202.0n {vddd} 110250.0n {vddd} 110252.0n 0
+ 110300.0n 0 110302.0n {vddd} 110350.0n {vddd} 110352.0n 0 134400.0n 0 134402.0n {vddd}
+ 134450.0n {vddd} 134452.0n 0 134500.0n 0 134502.0n {vddd} 134550.0n {vddd} 134552.0n 0
+ 134600.0n 0 134602.0n {vddd} 134650.0n {vddd} 134652.0n 0 134700.0n 0 134702.0n {vddd}
+ 134750.0n {vddd} 134752.0n 0 134800.0n 0 134802.0n {vddd} 134850.0n {vddd} 134852.0n 0
+ 134900.0n 0 134902.0n {vddd} 134950.0n {vddd} 134952.0n 0 135000.0n 0 135002.0n {vddd}
+ 135050.0n {vddd} 135052.0n 0 135100.0n 0 135102.0n {vddd} 135150.0n {vddd} 135152.0n 0
+ 135200.0n 0 135202.0n {vddd} 135250.0n {vddd} 135252.0n 0 135300.0n 0 135302.0n {vddd}
+ 135350.0n {vddd} 135352.0n 0 159400.0n 0 159402.0n {vddd} 159450.0n {vddd} 159452.0n 0
+ 159500.0n 0 159502.0n {vddd} 159550.0n {vddd} 159552.0n 0 159600.0n 0 159602.0n {vddd}
+ 159650.0n {vddd} 159652.0n 0 159700.0n 0 159702.0n {vddd} 159750.0n {vddd} 159752.0n 0
+ 159800.0n 0 159802.0n {vddd} 159850.0n {vddd} 159852.0n 0 159900.0n 0 159902.0n {vddd}
+ 159950.0n {vddd} 159952.0n 0 160000.0n 0 160002.0n {vddd} 160050.0n {vddd} 160052.0n 0
+ 160100.0n 0 160102.0n {vddd} 160150.0n {vddd} 160152.0n 0 160200.0n 0 160202.0n {vddd}
+ 160250.0n {vddd} 160252.0n 0 160300.0n 0 160302.0n {vddd} 160350.0n {vddd} 160352.0n 0
+ 184400.0n 0 184402.0n {vddd} 184450.0n {vddd} 184452.0n 0 184500.0n 0 184502.0n {vddd}
+ 184550.0n {vddd} 184552.0n 0 184600.0n 0 184602.0n {vddd} 184650.0n {vddd} 184652.0n 0
+ 184700.0n 0 184702.0n {vddd} 184750.0n {vddd} 184752.0n 0 184800.0n 0 184802.0n {vddd}
+ 184850.0n {vddd} 184852.0n 0 184900.0n 0 184902.0n {vddd} 184950.0n {vddd} 184952.0n 0
+ 185000.0n 0 185002.0n {vddd} 185050.0n {vddd} 185052.0n 0 185100.0n 0 185102.0n {vddd}
+ 185150.0n {vddd} 185152.0n 0 185200.0n 0 185202.0n {vddd} 185250.0n {vddd} 185252.0n 0
+ 185300.0n 0 185302.0n {vddd} 185350.0n {vddd} 185352.0n 0 264400.0n 0 264402.0n {vddd}
+ 264450.0n {vddd} 264452.0n 0 264500.0n 0 264502.0n {vddd} 264550.0n {vddd} 264552.0n 0
+ 264600.0n 0 264602.0n {vddd} 264650.0n {vddd} 264652.0n 0 264700.0n 0 264702.0n {vddd}
+ 264750.0n {vddd} 264752.0n 0 264800.0n 0 264802.0n {vddd} 264850.0n {vddd} 264852.0n 0
+ 264900.0n 0 264902.0n {vddd} 264950.0n {vddd} 264952.0n 0 265000.0n 0 265002.0n {vddd}
+ 265050.0n {vddd} 265052.0n 0 265100.0n 0 265102.0n {vddd} 265150.0n {vddd} 265152.0n 0
+ 265200.0n 0 265202.0n {vddd} 265250.0n {vddd} 265252.0n 0 265300.0n 0 265302.0n {vddd}
+ 265350.0n {vddd} 265352.0n 0 289400.0n 0 289402.0n {vddd} 289450.0n {vddd} 289452.0n 0
+ 289500.0n 0 289502.0n {vddd} 289550.0n {vddd} 289552.0n 0 289600.0n 0 289602.0n {vddd}
+ 289650.0n {vddd} 289652.0n 0 289700.0n 0 289702.0n {vddd} 289750.0n {vddd} 289752.0n 0
+ 289800.0n 0 289802.0n {vddd} 289850.0n {vddd} 289852.0n 0 289900.0n 0 289902.0n {vddd}
+ 289950.0n {vddd} 289952.0n 0 290000.0n 0 290002.0n {vddd} 290050.0n {vddd} 290052.0n 0
+ 290100.0n 0 290102.0n {vddd} 290150.0n {vddd} 290152.0n 0 290200.0n 0 290202.0n {vddd}
+ 290250.0n {vddd} 290252.0n 0 290300.0n 0 290302.0n {vddd} 290350.0n {vddd} 290352.0n 0
+ 789400.0n 0 789402.0n {vddd} 789450.0n {vddd} 789452.0n 0 789500.0n 0 789502.0n {vddd}
+ 789550.0n {vddd} 789552.0n 0 789600.0n 0 789602.0n {vddd} 789650.0n {vddd} 789652.0n 0
+ 789700.0n 0 789702.0n {vddd} 789750.0n {vddd} 789752.0n 0 789800.0n 0 789802.0n {vddd}
+ 789850.0n {vddd} 789852.0n 0 789900.0n 0 789902.0n {vddd} 789950.0n {vddd} 789952.0n 0
+ 790000.0n 0 790002.0n {vddd} 790050.0n {vddd} 790052.0n 0 790100.0n 0 790102.0n {vddd}
+ 790150.0n {vddd} 790152.0n 0 790200.0n 0 790202.0n {vddd} 790250.0n {vddd} 790252.0n 0
+ 790300.0n 0 790302.0n {vddd} 790350.0n {vddd} 790352.0n 0)
vtdi tdi_src 0 pwl(0.0n 0 9350.0n 0 9352.0n 0 9450.0n 0 9452.0n {vddd} 9550.0n {vddd} 9552.0n 0
+ 9650.0n 0 9652.0n 0 9750.0n 0 9752.0n {vddd} 9850.0n {vddd} 9852.0n 0 9950.0n 0 9952.0n 0
+ 10050.0n 0 10052.0n 0 10150.0n 0 10152.0n 0 10250.0n 0 10252.0n 0 34350.0n 0 34352.0n 0
+ 34450.0n 0 34452.0n {vddd} 34550.0n {vddd} 34552.0n {vddd} 34650.0n {vddd} 34652.0n 0 34750.0n 0
+ 34752.0n {vddd} 34850.0n {vddd} 34852.0n 0 34950.0n 0 34952.0n 0 35050.0n 0 35052.0n 0 35150.0n 0
+ 35152.0n 0 35250.0n 0 35252.0n 0 59350.0n 0 59352.0n {vddd} 59450.0n {vddd} 59452.0n 0 59550.0n 0
+ 59552.0n 0 59650.0n 0 59652.0n 0 59750.0n 0 59752.0n {vddd} 59850.0n {vddd} 59852.0n 0 59950.0n 0
+ 59952.0n 0 60050.0n 0 60052.0n 0 60150.0n 0 60152.0n 0 60250.0n 0 60252.0n 0 84350.0n 0
+ 84352.0n 0 84450.0n 0 84452.0n {vddd} 84550.0n {vddd} 84552.0n {vddd} 84650.0n {vddd} 84652.0n 0
+ 84750.0n 0 84752.0n {vddd} 84850.0n {vddd} 84852.0n 0 84950.0n 0 84952.0n 0 85050.0n 0 85052.0n 0
+ 85150.0n 0 85152.0n 0 85250.0n 0 85252.0n 0 109350.0n 0 109352.0n {vddd} 109450.0n {vddd}
+ 109452.0n 0 109550.0n 0 109552.0n {vddd} 109650.0n {vddd} 109652.0n 0 109750.0n 0
+ 109752.0n {vddd} 109850.0n {vddd} 109852.0n 0 109950.0n 0 109952.0n 0 110050.0n 0 110052.0n 0
+ 110150.0n 0 110152.0n 0 110250.0n 0 110252.0n 0 134350.0n 0 134352.0n 0 134450.0n 0
+ 134452.0n {vddd} 134550.0n {vddd} 134552.0n {vddd} 134650.0n {vddd} 134652.0n 0 134750.0n 0
+ 134752.0n {vddd} 134850.0n {vddd} 134852.0n 0 134950.0n 0 134952.0n 0 135050.0n 0 135052.0n 0
+ 135150.0n 0 135152.0n 0 135250.0n 0 135252.0n 0 159350.0n 0 159352.0n 0 159450.0n 0
+ 159452.0n {vddd} 159550.0n {vddd} 159552.0n 0 159650.0n 0 159652.0n 0 159750.0n 0
+ 159752.0n {vddd} 159850.0n {vddd} 159852.0n 0 159950.0n 0 159952.0n 0 160050.0n 0 160052.0n 0
+ 160150.0n 0 160152.0n 0 160250.0n 0 160252.0n 0 184350.0n 0 184352.0n 0 184450.0n 0
+ 184452.0n {vddd} 184550.0n {vddd} 184552.0n {vddd} 184650.0n {vddd} 184652.0n 0 184750.0n 0
+ 184752.0n {vddd} 184850.0n {vddd} 184852.0n 0 184950.0n 0 184952.0n 0 185050.0n 0 185052.0n 0
+ 185150.0n 0 185152.0n 0 185250.0n 0 185252.0n 0 264350.0n 0 264352.0n {vddd} 264450.0n {vddd}
+ 264452.0n 0 264550.0n 0 264552.0n 0 264650.0n 0 264652.0n 0 264750.0n 0 264752.0n {vddd}
+ 264850.0n {vddd} 264852.0n 0 264950.0n 0 264952.0n 0 265050.0n 0 265052.0n 0 265150.0n 0
+ 265152.0n 0 265250.0n 0 265252.0n 0 289350.0n 0 289352.0n 0 289450.0n 0 289452.0n {vddd}
+ 289550.0n {vddd} 289552.0n {vddd} 289650.0n {vddd} 289652.0n 0 289750.0n 0 289752.0n {vddd}
+ 289850.0n {vddd} 289852.0n 0 289950.0n 0 289952.0n 0 290050.0n 0 290052.0n 0 290150.0n 0
+ 290152.0n 0 290250.0n 0 290252.0n 0 789350.0n 0 789352.0n {vddd} 789450.0n {vddd} 789452.0n 0
+ 789550.0n 0 789552.0n 0 789650.0n 0 789652.0n 0 789750.0n 0 789752.0n {vddd} 789850.0n {vddd}
+ 789852.0n 0 789950.0n 0 789952.0n 0 790050.0n 0 790052.0n 0 790150.0n 0 790152.0n 0 790250.0n 0
+ 790252.0n 0)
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
rtrim0 trim0_src trim0 500
rtrim1 trim1_src trim1 500
rtrim2 trim2_src trim2 500
rtrim3 trim3_src trim3 500
rtrim4 trim4_src trim4 500

.control
set num_threads=1
save v(vref) v(atest) v(xdut.b3) v(xdut.b2) v(xdut.pb)
* Let the step grow to 1 us between the frames
* By default the 20 ns print step was also the largest step, so the settled
* stretches took most of the run. The clock edges and the truncation error still
* set the step in the frames and after each load.
tran 20n 820u 0 1u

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
