jabtrim recovery from the low-current state

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* Register held in reset, so every mux gate is open
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* Middle trim code, tester load, vref load
.include $ROOT/benches/macro_setup.spice
.include $ROOT/benches/klu.spice

* Hold the core in the low-current state for the operating point, then let go
* at time zero. The state is the one a slow_cold operating point fell into
* with a start-up sink biased from the core: the mirror nearly off (PB 0.65 V
* below vdd), R1 near 0 V, A2's output low and the sense node high.
.ic v(xdut.pb)='vdd-0.65' v(xdut.xcore.pc)='vdd-1.1' v(xdut.xcore.pbias)='vdd-0.65'
+ v(vref)=0.8 v(xdut.a1)=0.59 v(xdut.xcore.a2)=1.26 v(xdut.b3)=1.25 v(xdut.b2)=1.25
+ v(xdut.xcore.x)=0.67 v(xdut.xcore.y)=0.67 v(xdut.xcore.e5)=0.67
+ v(xdut.xcore.m1g)=0.15 v(xdut.xcore.nbias)=0.66 v(xdut.xcore.sense)='vdd-0.1'

.control
set num_threads=1
save v(vref) v(xdut.b3) v(xdut.b2) v(xdut.xcore.sense)
tran 0.1u 300u 0 0.1u

* Check the held state, then the running state at the end
let r1_run = v(xdut.b3) - v(xdut.b2)
meas tran r1_start_v find r1_run at=0
meas tran core_r1_v find r1_run at=299u
meas tran vref_end_v find v(vref) at=299u
echo "r1_start_v = $&r1_start_v"
echo "core_r1_v = $&core_r1_v"
echo "vref_end_v = $&vref_end_v"
if r1_start_v > 0.01
  echo "the core was not held in the low-current state, R1 started at $&r1_start_v V"
  quit
end

* Time for VREF to enter the function window for good, 1000 when it never does
let recover_us = 1000
if core_r1_v > 0.06 and vref_end_v > 1.19375 and vref_end_v < 1.30625
  let low = v(vref) - 1.19375
  let t_in = -1
  meas tran t_in when low=0 cross=last
  if t_in < 0
    echo "VREF never crossed into the window, no recovery time"
    quit
  end
  let recover_us = t_in * 1e6
end
echo "recover_us = $&recover_us"
.endc
.end
