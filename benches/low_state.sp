jabtrim recovery from the low-current state

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Both supplies ramp up over 100 us from 0 V
vdd vdd 0 pwl(0 0 100u {vdd})
vddd vddd 0 pwl(0 0 100u {vddd})

* Register held in reset, so every mux gate is open
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/static_trim.spice
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice

* Hold the core off through power-up and let it go at 200 us: until then,
* switches hold the mirror gate PB and the start-up's sense node at vdd, so
* the mirror carries no current and the start-up does not kick. Every other
* node of the held state is where the circuit itself settles with the mirror
* off; none is typed in.
vhold hold 0 pwl(0 1 200u 1 200.01u 0)
shpb vdd xdut.pb hold 0 swhold
shsense vdd xdut.xcore.sense hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e14

.control
set num_threads=1
save v(vref) v(xdut.b3) v(xdut.b2) v(xdut.pb)
tran 0.1u 800u 0 0.1u

* Check the held state just before the release, then the running state at
* the end
let r1_run = v(xdut.b3) - v(xdut.b2)
meas tran r1_start_v find r1_run at=199.9u
meas tran pb_start_v find v(xdut.pb) at=199.9u
meas tran vref_start_v find v(vref) at=199.9u
meas tran core_r1_v find r1_run at=799u
meas tran vref_end_v find v(vref) at=799u
echo "r1_start_v = $&r1_start_v"
echo "pb_start_v = $&pb_start_v"
echo "vref_start_v = $&vref_start_v"
echo "core_r1_v = $&core_r1_v"
echo "vref_end_v = $&vref_end_v"
if r1_start_v > 0.01
  echo "the core was not held in the low-current state, R1 read $&r1_start_v V before the release"
  quit
end

* Time from the release for VREF to enter the function window for good, 1000
* when it never does
let recover_us = 1000
if core_r1_v > 0.06 and vref_end_v > 1.19375 and vref_end_v < 1.30625
  let low = v(vref) - 1.19375
  let t_in = -1
  meas tran t_in when low=0 cross=last
  if t_in < 0
    echo "VREF never crossed into the window, no recovery time"
    quit
  end
  let recover_us = (t_in - 200u) * 1e6
end
echo "recover_us = $&recover_us"
.endc
.end
