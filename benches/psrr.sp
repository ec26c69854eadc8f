jabtrim supply rejection

.include $ROOT/spice/bandgap_core.spice

vdd vdd 0 dc {vdd} ac 1
rt4 vdd t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd 0 bandgap_core

.nodeset v(pb)='vdd-1.2' v(vref)=1.25 v(a1)=0.71 v(xcore.a2)=1.41 v(b3)=1.41 v(xcore.x)=0.71 v(xcore.m1g)=0.4 v(xcore.sense)={vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
ac dec 20 100 10meg
let rej = -db(v(vref))
meas ac psrr_10k_db find rej at=10k
meas ac psrr_1meg_db find rej at=1meg
.endc
.end
