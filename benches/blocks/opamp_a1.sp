opamp_a1 block bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlist/opamp_a1.spice
.option method=gear reltol=1e-4
* the DC loop through 1 G and 1 F converges only with a weak shunt on every node
.option rshunt=1e12
.temp 27
.param vsup=3.3 vcm=1.4 vpb=2.3 vbuf=1.5

* supplies, the op-amp under AC test draws through vmeas
vdd vdd 0 dc {vsup} ac 0
vmeas vdd vdda 0

* bias: 5 uA into a unit PMOS diode, pbias filtered as in the core
iref pd 0 5u
xpd pd pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xrpb pd pbias vss rppd w=0.5u l=195u m=1 b=0
xcpb pbias vdd cap_cmim w=26u l=26u m=1
xpn nbias pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xnb nbias nbias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
vss vss 0 0

* inputs through 1 k
vin in 0 dc {vcm} ac 1
rin1 in inp1 1k
rin2 in inp2 1k

* open loop: DC feedback through 1 G and 1 F, out1 sits at vpb
x1 inp1 inn1 out1 pbias nbias vdda 0 opamp_a1
rfb out1 fbx 1G
vsh fbx inn1 {vpb-vcm}
cfb inn1 0 1
.nodeset v(out1)={vpb} v(inn1)={vcm}
xcl1 out1 vdd cap_cmim w=36u l=36u m=1
xr1 out1 pf1 vss rppd w=0.5u l=195u m=1 b=0
xcf1 pf1 vdd cap_cmim w=26u l=26u m=1
vleg1 leg1 0 1.5
xl1a leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1b leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1c leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1d leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1e leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1f leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1g leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1h leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1i leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1j leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1k leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl1l leg1 out1 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1

* unity-gain buffer for the systematic offset
x2 inp2 out2 out2 pbias nbias vdd 0 opamp_a1
xcl2 out2 vdd cap_cmim w=36u l=36u m=1
.nodeset v(out2)={vcm}

* buffer with the load of x1 for supply tracking
* The input rides on vdd, so v(vdd)-v(out3) shows only what the op-amp adds.
vbuf vdd inp3 {vsup-vbuf}
x3 inp3 out3 out3 pbias nbias vdd 0 opamp_a1
xcl3 out3 vdd cap_cmim w=36u l=36u m=1
xr3 out3 pf3 vss rppd w=0.5u l=195u m=1 b=0
xcf3 pf3 vdd cap_cmim w=26u l=26u m=1
vleg3 leg3 0 1.5
xl3a leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3b leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3c leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3d leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3e leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3f leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3g leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3h leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3i leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3j leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3k leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xl3l leg3 out3 vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
.nodeset v(out3)={vbuf}

.control
set num_threads=1
echo "opamp_a1: operating point"
op
let idd_ua = i(vmeas)*1e6
let offset_mv = (v(out2)-v(inp2))*1e3
print v(out1) v(out2) v(out3) v(pbias) v(nbias)

echo "opamp_a1: open-loop AC"
ac dec 20 0.01 100meg
let mag = vdb(out1)
let phase = 180/pi*cph(out1)
meas ac gain_db find mag at=0.01
meas ac ugf find frequency when mag=0 cross=1
meas ac ph_ugf find phase when mag=0 cross=1
let ugf_mhz = ugf/1e6
let pm_deg = 180+ph_ugf

* supply tracking of out3
echo "opamp_a1: supply AC"
alter @vin[acmag]=0
alter @vdd[acmag]=1
ac dec 20 100 10meg
let track = db(v(vdd)-v(out3))
meas ac out_psr_db find track at=10k

echo "gain_db = $&ac1.gain_db"
echo "ugf_mhz = $&ac1.ugf_mhz"
echo "pm_deg = $&ac1.pm_deg"
echo "idd_ua = $&op1.idd_ua"
echo "offset_mv = $&op1.offset_mv"
echo "out_psr_db = $&out_psr_db"

* check against the block limits
let offset_abs = abs(op1.offset_mv)
if ac1.gain_db ge 80 and ac1.ugf_mhz ge 0.5 and ac1.ugf_mhz le 3 and ac1.pm_deg ge 65 and op1.idd_ua le 15 and offset_abs lt 0.3 and out_psr_db lt -60
  echo "opamp_a1: pass"
else
  echo "opamp_a1: FAIL"
end
.endc
.end
