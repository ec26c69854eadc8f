opamp_a1 alone with the core's bias and load

* Feed the amplifier under test through a sense source
vdd vdd 0 {vdd}
vsense vdd vdd_dut 0

* Make the core's PTAT unit current, 5 uA at 27 C
bref pd 0 i = 5u * (temper + 273.15) / 300.15
xpd pd pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1

* Filter pbias as in the core, and make nbias from a unit PMOS into the core's diode
xrpb pd pbias 0 rppd w=0.5u l=195u m=1 b=0
xcpb pbias vdd cap_cmim w=26u l=26u m=1
xmq nbias pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xnb nbias nbias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1

* Drive the inputs at the core's common mode, two VBE, through R1-sized rppd resistors
vcm cm0 0 dc 1.34 ac 1
bcm cm cm0 v = -2.4m * (temper - 27)
xrinp cm inp 0 rppd w=0.5u l=42u m=1 b=0

* Close the loop at DC only with a 1 GH choke, so that the output sits at the core's PB
xdut inp inn pb pbias nbias vdd_dut 0 opamp_a1
lfb pb fb 1g
bshift fb inn v = {vdd} - 1.26 - 1.34 + 2.4m * (temper - 27)
cfb inn 0 1

* Load PB with its decoupling, the pbias filter and the gates of the core's PMOS mirror
xcpbl pb vdd cap_cmim w=36u l=36u m=1
xrpbl pb pbl 0 rppd w=0.5u l=195u m=1 b=0
xcpbll pbl vdd cap_cmim w=26u l=26u m=1
vleg leg 0 1.5
xma leg pb vdd vdd sg13_hv_pmos w=8u l=4u ng=2 m=1
xmb leg pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xmr leg pb vdd vdd sg13_hv_pmos w=28u l=4u ng=7 m=1
xmn leg pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xmq2 leg pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
cwire pb 0 40f

* Measure the systematic offset on a unity-gain buffer from the same source
xbuf inp2 out2 out2 pbias nbias vdd 0 opamp_a1
xrin2 cm inp2 0 rppd w=0.5u l=42u m=1 b=0
xcl2 out2 vdd cap_cmim w=36u l=36u m=1

.nodeset v(pb)={vdd - 1.26} v(inn)=1.34 v(out2)=1.34

.control
set num_threads=1

* Take the buffer offset and the supply current of one amplifier
op
let offset_uv = abs(v(out2) - v(inp2)) * 1e6
let idd_ua = i(vsense) * 1e6
let cm_v = v(inp2)
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd_ua"
echo "cm_v = $&cm_v"

* Take the open-loop gain at 10 Hz
ac dec 10 1 100
let mag = vdb(pb)
let gain_db = mag[10]
echo "gain_db = $&gain_db"
.endc
.end
