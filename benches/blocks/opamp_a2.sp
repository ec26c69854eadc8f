opamp_a2 block testbench
* Loop gain and PSR at 3.3 V, 27 C, typical models.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlist/opamp_a2.spice

.param vsup=3.3 vcm=0.66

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
XM1 0 out src src sg13_hv_pmos w=60u l=1u ng=6 m=1
Vsrc src 0 1.25
XCL out 0 cap_cmim w=26u l=26u m=1
.ends

Vcm cm 0 {vcm}

* break the loop with 1G and 1F for open-loop AC
* Vshift holds the output away from the input level for the range steps
Vdd1 vdd1 0 {vsup}
XB1 pbias1 nbias1 vdd1 bench_bias
Vin1 in1 cm dc 0 ac 1
Rin1 in1 inp1 1k
Vsense1 vdd1 vdda1 0
XA1 inp1 inn1 out1 pbias1 nbias1 vdda1 0 opamp_a2
Vshift out1 fb1 0
Rfb1 fb1 inn1 1G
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
set main_gain_db = "$&gain_db"
set main_ugf_mhz = "$&ugf_mhz"
set main_pm_deg = "$&pm_deg"
set main_psr_db = "$&psr"

* Step the input over 0.55 to 0.80 V and the output over 0.25 to 1.0 V
echo "opamp_a2: input and output range"
set range_gain_db = 1000
set range_offset_mv = 0
foreach level 0.55 0.80
  alter vcm dc=$level
  foreach target 0.25 1.0
    let shift = $target - $level
    alter vshift dc=$&shift
    op
    let out_v = v(out1)
    set out_level = "$&out_v"
    let level_offset = abs(v(inn1) - v(inp1)) * 1e3
    set level_offset_mv = "$&level_offset"
    ac dec 5 0.01 1
    let point_db = 0
    meas ac point_db find vdb(out1) at=0.01
    echo "input $level V, output $out_level V: gain $&point_db dB, offset $level_offset_mv mV"
    if point_db < $range_gain_db
      set range_gain_db = "$&point_db"
    end
    if $level_offset_mv > $range_offset_mv
      set range_offset_mv = $level_offset_mv
    end
  end
end

echo "gain_db = $main_gain_db"
echo "ugf_mhz = $main_ugf_mhz"
echo "pm_deg = $main_pm_deg"
echo "idd_ua = $idd_ua"
echo "offset_mv = $offset_mv"
echo "out_psr_db = $main_psr_db"
echo "range_gain_db = $range_gain_db"
echo "range_offset_mv = $range_offset_mv"

* check limits at the typical corner
let gain_db = $main_gain_db
let ugf_mhz = $main_ugf_mhz
let pm_deg = $main_pm_deg
let psr = $main_psr_db
let ok = (gain_db ge 80) & (ugf_mhz ge 0.5) & (ugf_mhz le 3) & (pm_deg ge 65)
let idd_ua = $idd_ua
let offset_mv = $offset_mv
let ok = ok & (idd_ua le 15) & (abs(offset_mv) lt 0.3) & (psr lt -60)
let range_gain_db = $range_gain_db
let range_offset_mv = $range_offset_mv
let ok = ok & (range_gain_db ge 80) & (range_offset_mv lt 0.3)
if ok
  echo "opamp_a2: pass"
else
  echo "opamp_a2: FAIL"
end
.endc
.end
