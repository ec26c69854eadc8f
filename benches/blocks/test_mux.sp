test_mux standalone bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlist/test_mux.spice

.param vdd_v=3.3
.temp 27
.csparam vdd_v={vdd_v}

* core node voltages at the typical corner
.param v_vref=1.23 v_a1=0.66 v_pb=2.04 v_b3=1.33 v_b2=1.22
.csparam v_vref={v_vref}
.csparam v_pb={v_pb}
.option method=gear reltol=1e-5

* supplies and source models
vdd vdd 0 {vdd_v}
vvref vrefs 0 {v_vref}
.subckt nodes vref a1 pb b3 b2 vrefs
rvref vrefs vref 300
cvref vref 0 10p
va1 a1s 0 {v_a1}
ra1 a1s a1 100k
vpb pbs 0 {v_pb}
rpb pbs pb 100k
vb3 b3s 0 {v_b3}
rb3 b3s b3 100k
vb2 b2s 0 {v_b2}
rb2 b2s b2 100k
.ends

* enables, 10 ns edges through 1k
.param tr=10n
.func up(t1) {pwl(time, 0, 0, t1, 0, t1+tr, vdd_v)}

* bench A: vref from a pin at 0 V, then pb, then b3 from pb
xna vrefa a1a pba b3a b2a vrefs nodes
xa vrefa a1a pba b3a b2a pina ea0 ea1 ea2 ea3 ea4 vdd 0 test_mux
rpina pina 0 10meg
cpina pina 0 50p
vea0 sa0 0 pwl(0 0 5u 0 5.01u {vdd_v} 45u {vdd_v} 45.01u 0)
vea2 sa2 0 pwl(0 0 45u 0 45.01u {vdd_v} 600u {vdd_v} 600.01u 0)
vea3 sa3 0 pwl(0 0 600u 0 600.01u {vdd_v})
rea0 sa0 ea0 1k
rea2 sa2 ea2 1k
rea3 sa3 ea3 1k
rea1 ea1 0 1k
rea4 ea4 0 1k

* bench B: a1 from a pin at 0 V, then b2, then vref
xnb vrefb a1b pbb b3b b2b vrefs nodes
xb vrefb a1b pbb b3b b2b pinb eb0 eb1 eb2 eb3 eb4 vdd 0 test_mux
rpinb pinb 0 10meg
cpinb pinb 0 50p
veb1 sb1 0 pwl(0 0 5u 0 5.01u {vdd_v} 500u {vdd_v} 500.01u 0)
veb4 sb4 0 pwl(0 0 500u 0 500.01u {vdd_v} 1000u {vdd_v} 1000.01u 0)
veb0 sb0 0 pwl(0 0 1000u 0 1000.01u {vdd_v})
reb1 sb1 eb1 1k
reb4 sb4 eb4 1k
reb0 sb0 eb0 1k
reb2 eb2 0 1k
reb3 eb3 0 1k

* bench D: vref after pb has settled on the pin
xnd vrefd a1d pbd b3d b2d vrefs nodes
xd vrefd a1d pbd b3d b2d pind ed0 ed1 ed2 ed3 ed4 vdd 0 test_mux
rpind pind 0 10meg
cpind pind 0 50p
ved2 sd2 0 pwl(0 0 5u 0 5.01u {vdd_v} 200u {vdd_v} 200.01u 0)
ved0 sd0 0 pwl(0 0 200u 0 200.01u {vdd_v})
red2 sd2 ed2 1k
red0 sd0 ed0 1k
red1 ed1 0 1k
red3 ed3 0 1k
red4 ed4 0 1k

* bench E: pb deselected while the pin is still falling, then b3
xne vrefe a1e pbe b3e b2e vrefs nodes
xe vrefe a1e pbe b3e b2e pine ee0 ee1 ee2 ee3 ee4 vdd 0 test_mux
rpine pine 0 10meg
cpine pine 0 50p
vee2 se2 0 pwl(0 0 5u 0 5.01u {vdd_v} 60u {vdd_v} 60.01u 0)
vee3 se3 0 pwl(0 0 60u 0 60.01u {vdd_v})
ree2 se2 ee2 1k
ree3 se3 ee3 1k
ree0 ee0 0 1k
ree1 ee1 0 1k
ree4 ee4 0 1k

* bench C: vref on-resistance, then every gate open with the pin at 0 V and 2.8 V
vddc vddc 0 {vdd_v}
vc_vref vref_c 0 {v_vref}
vc_a1 a1_c 0 {v_a1}
vc_pb pb_c 0 {v_pb}
vc_b3 b3_c 0 {v_b3}
vc_b2 b2_c 0 {v_b2}
vc_pin pinc_f 0 pwl(0 {v_vref-0.01} 100u {v_vref-0.01} 101u 0 600u 0 601u 2.8)
vc_meas pinc_f pinc_m 0
rforce pinc_m pinc 1
vc0 ec0 0 pwl(0 0 1u 0 1.01u {vdd_v} 100u {vdd_v} 100.01u 0)
vc1 ec1 0 0
vc2 ec2 0 0
vc3 ec3 0 0
vc4 ec4 0 0
xc vref_c a1_c pb_c b3_c b2_c pinc ec0 ec1 ec2 ec3 ec4 vddc 0 test_mux

.control
set num_threads=1
echo "running select sequences A, B, D and E and the bench C checks over 1.2 ms"
tran 10n 1.2m 0 0.2u

* vref draw and test pin error, from a pin at 0 V (A) and at pb (D)
let iva = (v(vrefs) - v(vrefa)) / 300
let ivd = (v(vrefs) - v(vrefd)) / 300
meas tran vref_peak_a max iva from=0 to=45u
meas tran vref_peak_d max ivd from=195u to=240u
meas tran vref_back_d min ivd from=195u to=240u
meas tran vref_ideal find v(vrefs) at=25u
meas tran pin_a find v(pina) at=25u
meas tran pin_d find v(pind) at=220u
let err_a = 1000 * abs(vref_ideal - pin_a)
let err_d = 1000 * abs(vref_ideal - pin_d)
let testpin_err_mv = (err_a + err_d + abs(err_a - err_d)) / 2
let vref_peak_ua = 1e6 * (vref_peak_a + vref_peak_d + abs(vref_peak_a - vref_peak_d)) / 2
let vref_back_ua = -1e6 * vref_back_d
let rise_lo = 0.1 * v_vref
let rise_hi = 0.9 * v_vref
meas tran rise_start when v(pina)=$&rise_lo rise=1 td=5u
meas tran rise_end when v(pina)=$&rise_hi rise=1 td=5u
let vref_rise_us = 1e6 * (rise_end - rise_start)

* node currents, positive out of the node into the pin
let ia1 = (v(xnb.a1s) - v(a1b)) / 100k
let ib3 = (v(xna.b3s) - v(b3a)) / 100k
let ipb = (v(xna.pbs) - v(pba)) / 100k
let ipb_d = (v(xnd.pbs) - v(pbd)) / 100k
let ipb_e = (v(xne.pbs) - v(pbe)) / 100k
let ib2 = (v(xnb.b2s) - v(b2b)) / 100k
let ia1_abs = abs(ia1)
let ib3_abs = abs(ib3)
let ipb_abs = abs(ipb)
let ipb_d_abs = abs(ipb_d)
let ipb_e_abs = abs(ipb_e)
let ib2_abs = abs(ib2)
meas tran a1_peak max ia1_abs from=0 to=500u
meas tran b3_peak max ib3_abs from=590u to=1.2m
meas tran pb_peak_a max ipb_abs from=0 to=1.2m
meas tran pb_peak_d max ipb_d_abs from=0 to=1.2m
meas tran pb_peak_e max ipb_e_abs from=0 to=1.2m
let pb_peaks = vector(3)
let pb_peaks[0] = pb_peak_a
let pb_peaks[1] = pb_peak_d
let pb_peaks[2] = pb_peak_e
meas tran b2_peak max ib2_abs from=0 to=1.2m
meas tran pin_a1 find v(pinb) at=495u
meas tran pin_pb find v(pina) at=595u
meas tran pin_b3 find v(pina) at=1.2m
meas tran pin_b2 find v(pinb) at=995u

* settled on-resistance, from the 10M load current
meas tran node_a1 find v(a1b) at=495u
meas tran node_pb find v(pba) at=595u
meas tran node_b3 find v(b3a) at=1.2m
meas tran node_b2 find v(b2b) at=995u
let ron_a1_kohm = (node_a1 - pin_a1) / pin_a1 * 1e4
let ron_pb_kohm = (node_pb - pin_pb) / pin_pb * 1e4
let ron_b3_kohm = (node_b3 - pin_b3) / pin_b3 * 1e4
let ron_b2_kohm = (node_b2 - pin_b2) / pin_b2 * 1e4

* R1's ends read low through RS3 and RS4 into the 10 Mohm, in mV and in % of the node
let read_b3_mv = 1e3 * (pin_b3 - node_b3)
let read_b2_mv = 1e3 * (pin_b2 - node_b2)
let read_b3_pct = 100 * (pin_b3 - node_b3) / node_b3
let read_b2_pct = 100 * (pin_b2 - node_b2) / node_b2

* Settling of R1's ends, to within 1 mV of the reading at the end of the select
let dev_b3 = abs(v(pina) - pin_b3)
let dev_b2 = abs(v(pinb) - pin_b2)
let settle_b3 = 1
let settle_b2 = 1
meas tran settle_b3 when dev_b3=1m fall=last from=600u to=1.2m
meas tran settle_b2 when dev_b2=1m fall=last from=500u to=995u
let settle_b3_us = 1e6 * (settle_b3 - 600.01u)
let settle_b2_us = 1e6 * (settle_b2 - 500.01u)
let node_peak_ua = 1e6 * (a1_peak + b3_peak + abs(a1_peak - b3_peak)) / 2
let pb_peak_ua = 1e6 * vecmax(pb_peaks)
let b2_peak_ua = 1e6 * b2_peak
echo "vref_peak_ua = $&vref_peak_ua"
echo "testpin_err_mv = $&testpin_err_mv"
echo "testpin_err_a_mv = $&err_a"
echo "testpin_err_d_mv = $&err_d"
echo "vref_back_ua = $&vref_back_ua"
echo "vref_rise_us = $&vref_rise_us"
echo "node_peak_ua = $&node_peak_ua"
echo "pb_peak_ua = $&pb_peak_ua"
echo "b2_peak_ua = $&b2_peak_ua"
echo "pin_a1_v = $&pin_a1"
echo "pin_pb_v = $&pin_pb"
echo "pin_b3_v = $&pin_b3"
echo "pin_b2_v = $&pin_b2"
echo "ron_a1_kohm = $&ron_a1_kohm"
echo "ron_pb_kohm = $&ron_pb_kohm"
echo "ron_b3_kohm = $&ron_b3_kohm"
echo "ron_b2_kohm = $&ron_b2_kohm"
echo "read_b3_mv = $&read_b3_mv"
echo "read_b2_mv = $&read_b2_mv"
echo "read_b3_pct = $&read_b3_pct"
echo "read_b2_pct = $&read_b2_pct"
echo "settle_b3_us = $&settle_b3_us"
echo "settle_b2_us = $&settle_b2_us"

* gate opening after the enable falls
* MSW2 counts as open once g2 is above pb. It then rises slowly to vdd, so that the pb current fades.
let half = vdd_v / 2
let vtn = 0.3
let vtp = vdd_v - 0.3
meas tran open0 trig v(ea0) val=$&half fall=1 targ v(xa.g0) val=$&vtn fall=1
meas tran open2 trig v(ea2) val=$&half fall=1 targ v(xa.g2) val=$&v_pb rise=1 td=500u
meas tran open1 trig v(eb1) val=$&half fall=1 targ v(xb.g1) val=$&vtn fall=1
meas tran open4 trig v(eb4) val=$&half fall=1 targ v(xb.g4) val=$&vtn fall=1
meas tran openc0 trig v(ea0) val=$&half fall=1 targ v(xa.gc0) val=$&vtp rise=1 td=40u
meas tran openc2 trig v(ea2) val=$&half fall=1 targ v(xa.gc2) val=$&vtn fall=1 td=500u
meas tran openc1 trig v(eb1) val=$&half fall=1 targ v(xb.gc1) val=$&vtp rise=1 td=400u
meas tran openc4 trig v(eb4) val=$&half fall=1 targ v(xb.gc4) val=$&vtp rise=1 td=900u
let opens = vector(8)
let opens[0] = open0
let opens[1] = open1
let opens[2] = open2
let opens[3] = open4
let opens[4] = openc0
let opens[5] = openc1
let opens[6] = openc2
let opens[7] = openc4
let open_ns = 1e9 * vecmax(opens)
echo "open_ns = $&open_ns"

* pb current after a deselect in the middle of its ramp
meas tran pb_release find ipb_e_abs at=59.9u
let fade_level = 0.1 * pb_release
meas tran fade_end when ipb_e_abs=$&fade_level fall=last td=60u
let pb_release_na = 1e9 * pb_release
let pb_fade_ns = 1e9 * (fade_end - 60.01u)
echo "pb_release_na = $&pb_release_na"
echo "pb_fade_ns = $&pb_fade_ns"

* added gate slope over its partner's, in the middle of each ramp
* Path 0 reads near 0.9, because g0 rides one Vgs above r0 and that Vgs grows with MRD0's body effect.
let ramps = vector(5)
meas tran g0a find v(xa.g0) at=9u
meas tran g0b find v(xa.g0) at=15u
meas tran c0a find v(xa.gc0) at=9u
meas tran c0b find v(xa.gc0) at=15u
let ramps[0] = (c0a - c0b) / (g0b - g0a)
meas tran g2a find v(xa.g2) at=60u
meas tran g2b find v(xa.g2) at=160u
meas tran c2a find v(xa.gc2) at=60u
meas tran c2b find v(xa.gc2) at=160u
let ramps[1] = (c2b - c2a) / (g2a - g2b)
meas tran g3a find v(xa.g3) at=620u
meas tran g3b find v(xa.g3) at=780u
meas tran c3a find v(xa.gc3) at=620u
meas tran c3b find v(xa.gc3) at=780u
let ramps[2] = (c3a - c3b) / (g3b - g3a)
meas tran g1a find v(xb.g1) at=20u
meas tran g1b find v(xb.g1) at=180u
meas tran c1a find v(xb.gc1) at=20u
meas tran c1b find v(xb.gc1) at=180u
let ramps[3] = (c1a - c1b) / (g1b - g1a)
meas tran g4a find v(xb.g4) at=520u
meas tran g4b find v(xb.g4) at=680u
meas tran c4a find v(xb.gc4) at=520u
meas tran c4b find v(xb.gc4) at=680u
let ramps[4] = (c4a - c4b) / (g4b - g4a)
let ramp_ratio_min = vecmin(ramps)
let ramp_ratio_max = vecmax(ramps)
echo "ramp_ratio_min = $&ramp_ratio_min"
echo "ramp_ratio_max = $&ramp_ratio_max"

* bench C
meas tran ivc avg i(vc_meas) from=80u to=100u
meas tran gate_c find v(xc.g0) at=100u
let ron_vref_kohm = 0.01 / abs(ivc) / 1000
echo "ron_vref_kohm = $&ron_vref_kohm"
meas tran gate_pc find v(xc.gc0) at=100u
echo "ron_vref_gate_v = $&gate_c"
echo "ron_vref_pgate_v = $&gate_pc"
meas tran leak_lo avg i(vc_meas) from=500u to=600u
meas tran leak_hi avg i(vc_meas) from=1.1m to=1.2m
meas tran idle avg i(vddc) from=500u to=600u
let leak_na = 1e9 * (abs(leak_lo) + abs(leak_hi) + abs(abs(leak_lo) - abs(leak_hi))) / 2
let idle_ua = 1e6 * abs(idle)
let node_leak = 0
foreach source vc_vref vc_a1 vc_pb vc_b3 vc_b2
  meas tran node_lo avg i($source) from=500u to=600u
  meas tran node_hi avg i($source) from=1.1m to=1.2m
  let worst = (abs(node_lo) + abs(node_hi) + abs(abs(node_lo) - abs(node_hi))) / 2
  let node_leak = (node_leak + worst + abs(node_leak - worst)) / 2
end
let node_leak_na = 1e9 * node_leak
echo "leak_na = $&leak_na"
echo "idle_ua = $&idle_ua"
echo "node_leak_na = $&node_leak_na"

* Verdict on the block's targets at this corner
let misses = 0
if ron_vref_kohm > 4
  echo "miss: ron_vref_kohm = $&ron_vref_kohm, at most 4 (Ron at VREF, jabtrim architecture, Blocks)"
  let misses = misses + 1
end
if vref_peak_ua > 15
  echo "miss: vref_peak_ua = $&vref_peak_ua, at most 15 (pin current from VREF, jabtrim architecture, Blocks)"
  let misses = misses + 1
end
if node_peak_ua > 1
  echo "miss: node_peak_ua = $&node_peak_ua, at most 1 (a1 and b3 given or taken, RV6)"
  let misses = misses + 1
end
if pb_peak_ua > 1
  echo "miss: pb_peak_ua = $&pb_peak_ua, at most 1 (PB given or taken, RV6)"
  let misses = misses + 1
end
if b2_peak_ua > 1
  echo "miss: b2_peak_ua = $&b2_peak_ua, at most 1 (b2 given or taken, RV6)"
  let misses = misses + 1
end
if open_ns > 60
  echo "miss: open_ns = $&open_ns, at most 60 (every gate open before another closes)"
  let misses = misses + 1
end
if settle_b3_us > 400 or settle_b2_us > 400
  echo "miss: settle_b3_us = $&settle_b3_us, settle_b2_us = $&settle_b2_us, at most 400 (settling of codes 100 and 101, Test port)"
  let misses = misses + 1
end
if testpin_err_mv > 1
  echo "miss: testpin_err_mv = $&testpin_err_mv, at most 1 (testpin row)"
  let misses = misses + 1
end
if leak_na > 1
  echo "miss: leak_na = $&leak_na, at most 1 (pin leakage, here at 27 C only)"
  let misses = misses + 1
end
if node_leak_na > 1
  echo "miss: node_leak_na = $&node_leak_na, at most 1 (node leakage, here at 27 C only)"
  let misses = misses + 1
end
if misses = 0
  echo "test_mux: pass"
else
  echo "test_mux: FAIL, $&misses figures missed"
end
.endc
.end
