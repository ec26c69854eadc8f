opamp_a2 block testbench
* Loop gain and PSR at 3.3 V, 27 C, typical models.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlist/opamp_a2.spice

.param vsup=3.3 vcm=0.72

* make pbias and nbias from a 5 uA reference
.subckt bench_bias pbias nbias vdd
Iref pref 0 5u
XPD pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XRF pref pbias 0 rppd w=0.5u l=195u m=1 b=0
XCF pbias vdd cap_cmim w=26u l=26u m=1
XPN nbias pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XND nbias nbias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
.ends

* model the M1 gate and 1 pF
.subckt bench_load out
XM1 0 out src src sg13_hv_pmos w=20u l=1u ng=2 m=1
Vsrc src 0 1.25
XCL out 0 cap_cmim w=26u l=26u m=1
.ends

Vcm cm 0 {vcm}

* break the loop with 1G and 1F for open-loop AC
Vdd1 vdd1 0 {vsup}
XB1 pbias1 nbias1 vdd1 bench_bias
Vin1 in1 cm dc 0 ac 1
Rin1 in1 inp1 1k
Vsense1 vdd1 vdda1 0
XA1 inp1 inn1 out1 pbias1 nbias1 vdda1 0 opamp_a2
Rfb1 out1 inn1 1G
Cfb1 inn1 0 1
XL1 out1 bench_load

* drive the supply of a unity-gain buffer
Vdd2 vdd2 0 dc {vsup} ac 1
XB2 pbias2 nbias2 vdd2 bench_bias
Rin2 cm inp2 1k
XA2 inp2 out2 out2 pbias2 nbias2 vdd2 0 opamp_a2
XL2 out2 bench_load

.control
set num_threads=1
option method=gear reltol=1e-4

echo "opamp_a2: operating point"
op
let idd = i(vsense1)*1e6
let offset = (v(out2)-v(cm))*1e3
set idd_ua = "$&idd"
set offset_mv = "$&offset"

echo "opamp_a2: AC"
ac dec 20 0.01 100meg
let gain = db(v(out1)/v(inp1))
let phase = 180/pi*cph(v(out1)/v(inp1))
let gain_db = 0
let ugf = -1
let phase_ugf = 0
let psr = 0
meas ac gain_db find gain at=0.01
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
meas ac psr find vdb(out2) at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180+phase_ugf

echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "idd_ua = $idd_ua"
echo "offset_mv = $offset_mv"
echo "out_psr_db = $&psr"

* check limits at the typical corner
let ok = (gain_db ge 80) & (ugf_mhz ge 0.5) & (ugf_mhz le 3) & (pm_deg ge 65)
let idd_ua = $idd_ua
let offset_mv = $offset_mv
let ok = ok & (idd_ua le 15) & (abs(offset_mv) lt 0.3) & (psr lt -60)
if ok
  echo "result = pass"
else
  echo "result = fail"
end
.endc
.end
