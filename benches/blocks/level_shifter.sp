level_shifter standalone bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../netlist/level_shifter.spice

.param vdd_v=3.3 vddd_v=1.2
.temp 27
.csparam vdd_v={vdd_v}
.csparam vddd_v={vddd_v}
.option method=gear reltol=1e-4

* vdd ramps over 1 ms with vddd absent, vddd arrives 100 us later, is lost
* in 1 us at 1.25 ms, comes back and is lost again over 1 ms from 1.4 ms
vdd vdd 0 pwl(0 0 1m {vdd_v})
vddd vddd 0 pwl(0 0 1.1m 0 1.11m {vddd_v} 1.25m {vddd_v} 1.251m 0 1.35m 0 1.352m {vddd_v}
+ 1.4m {vddd_v} 2.4m 0)
vwell well 0 {vdd_v}
vmid mid 0 1.5

* input from a vddd buffer, 1 ns edges through 1k, one pulse and then high
* through both losses
vsrc src 0 pwl(0 0 1.2m 0 1.200001m {vddd_v} 1.21m {vddd_v} 1.210001m 0 1.23m 0 1.230001m {vddd_v})
rsrc src a 1k
xbuf in a vddd 0 sg13g2_buf_1

xdut in out out_b vddd vdd 0 level_shifter

* trim switch loads, 100k rppd into a 400u/0.4u gate
xrout out gout 0 rppd w=0.5u l=195u m=1 b=0
xmout mid gout mid well sg13_hv_pmos w=400u l=0.4u ng=40 m=1
xroutb out_b goutb 0 rppd w=0.5u l=195u m=1 b=0
xmoutb mid goutb mid well sg13_hv_pmos w=400u l=0.4u ng=40 m=1

.control
set num_threads=1
echo "running vdd ramp, vddd arrival, one pulse on in and two losses of vddd"
tran 2n 2.45m 0 20n
let vin_half = vddd_v / 2
let vout_half = vdd_v / 2
let vout_hi = 0.9 * vdd_v
let vout_lo = 0.1 * vdd_v
let absent_hi = vdd_v - 0.3

* vddd absent
meas tran out_ramp_max max v(out) from=0 to=1.1m
meas tran out_absent find v(out) at=1.05m
meas tran outb_absent find v(out_b) at=1.05m

* edges of in, to half swing at the pins and to 90 % at the switch gates
meas tran d_out_r trig v(in) val=$&vin_half rise=1 td=1.15m targ v(out) val=$&vout_half rise=1 td=1.15m
meas tran d_outb_f trig v(in) val=$&vin_half rise=1 td=1.15m targ v(out_b) val=$&vout_half fall=1 td=1.15m
meas tran d_out_f trig v(in) val=$&vin_half fall=1 td=1.15m targ v(out) val=$&vout_half fall=1 td=1.15m
meas tran d_outb_r trig v(in) val=$&vin_half fall=1 td=1.15m targ v(out_b) val=$&vout_half rise=1 td=1.15m
meas tran s_r trig v(in) val=$&vin_half rise=1 td=1.15m targ v(gout) val=$&vout_hi rise=1 td=1.15m
meas tran s_f trig v(in) val=$&vin_half fall=1 td=1.15m targ v(gout) val=$&vout_lo fall=1 td=1.15m

* vddd lost with in high: written state before each loss, power-up state
* 50 us after each, and the vddd level at which the detector switches
meas tran out_before_fast find v(out) at=1.249m
meas tran out_before_slow find v(out) at=1.399m
meas tran out_fast max v(out) from=1.3m to=1.35m
meas tran outb_fast min v(out_b) from=1.3m to=1.35m
meas tran out_slow find v(out) at=2.45m
meas tran outb_slow find v(out_b) at=2.45m
meas tran detect_v find v(vddd) when v(xdut.lost)=$&vout_half rise=1 td=1.4m

* static supply currents, 5 us windows in each state
meas tran i_hi avg i(vdd) from=1.205m to=1.21m
meas tran i_lo avg i(vdd) from=1.215m to=1.22m
meas tran id_hi avg i(vddd) from=1.205m to=1.21m
meas tran id_lo avg i(vddd) from=1.215m to=1.22m

* larger of two values
let d_rise = (d_out_r + d_outb_f + abs(d_out_r - d_outb_f)) / 2
let d_fall = (d_out_f + d_outb_r + abs(d_out_f - d_outb_r)) / 2
let delay_ns = 1e9 * (d_rise + d_fall + abs(d_rise - d_fall)) / 2
let settle_ns = 1e9 * (s_r + s_f + abs(s_r - s_f)) / 2
let idd_static_na = 1e9 * (abs(i_hi) + abs(i_lo) + abs(abs(i_hi) - abs(i_lo))) / 2
let iddd_static_na = 1e9 * (abs(id_hi) + abs(id_lo) + abs(abs(id_hi) - abs(id_lo))) / 2
let out_vddd_absent_v = out_ramp_max
let out_b_vddd_absent_v = outb_absent
let out_written_v = (out_before_fast + out_before_slow - abs(out_before_fast - out_before_slow)) / 2
let out_vddd_lost_v = (out_fast + out_slow + abs(out_fast - out_slow)) / 2
let out_b_vddd_lost_v = (outb_fast + outb_slow - abs(outb_fast - outb_slow)) / 2
let detect_margin_v = 1.08 - detect_v
echo "delay_ns = $&delay_ns"
echo "settle_ns = $&settle_ns"
echo "idd_static_na = $&idd_static_na"
echo "iddd_static_na = $&iddd_static_na"
echo "out_vddd_absent_v = $&out_vddd_absent_v"
echo "out_b_vddd_absent_v = $&out_b_vddd_absent_v"
echo "out_written_v = $&out_written_v"
echo "out_vddd_lost_v = $&out_vddd_lost_v"
echo "out_b_vddd_lost_v = $&out_b_vddd_lost_v"
echo "detect_v = $&detect_v"

* Verdict on the block's targets at this corner
let misses = 0
if settle_ns > 1000
  echo "miss: settle_ns = $&settle_ns, at most 1000 (settles within 1 us, jabtrim architecture, Blocks)"
  let misses = misses + 1
end
if out_vddd_absent_v > 0.3
  echo "miss: out_vddd_absent_v = $&out_vddd_absent_v, at most 0.3 (out held low with vddd absent)"
  let misses = misses + 1
end
if out_b_vddd_absent_v < absent_hi
  echo "miss: out_b_vddd_absent_v = $&out_b_vddd_absent_v, at least vdd - 0.3 (out_b held high with vddd absent)"
  let misses = misses + 1
end
if out_written_v < absent_hi
  echo "miss: out_written_v = $&out_written_v, at least vdd - 0.3 (out high before each loss of vddd)"
  let misses = misses + 1
end
if out_vddd_lost_v > 0.3
  echo "miss: out_vddd_lost_v = $&out_vddd_lost_v, at most 0.3 (out low 50 us after vddd is lost)"
  let misses = misses + 1
end
if out_b_vddd_lost_v < absent_hi
  echo "miss: out_b_vddd_lost_v = $&out_b_vddd_lost_v, at least vdd - 0.3 (out_b high 50 us after vddd is lost)"
  let misses = misses + 1
end
if detect_margin_v < 0.1
  echo "miss: detect_v = $&detect_v, at most 0.98 (vddd present at 1.08 V is never taken as lost)"
  let misses = misses + 1
end
if idd_static_na > 10
  echo "miss: idd_static_na = $&idd_static_na, at most 10 (no static vdd current)"
  let misses = misses + 1
end
if iddd_static_na > 10
  echo "miss: iddd_static_na = $&iddd_static_na, at most 10 (no static vddd current)"
  let misses = misses + 1
end
if misses = 0
  echo "level_shifter: pass"
else
  echo "level_shifter: FAIL, $&misses figures missed"
end
.endc
.end
