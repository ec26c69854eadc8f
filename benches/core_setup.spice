* jabtrim core bench setup

* Middle trim code 10000 through pin resistance
rt4 vdd t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Start the solver in the running state, not the zero-current one
* Hint only the mirror gate, VREF, M1's gate and the start-up sense node, as
* the macro benches do. The bipolar stack nodes move by 0.35 V over the
* corners, and a hint at their typical values made the macro's operating
* point fail at slow_cold.
.nodeset v(pb)='vdd-1.2' v(vref)=1.25 v(xcore.m1g)=0.4 v(xcore.sense)={vdd}
.option method=gear reltol=1e-4

* Bench temperature in C on node tk
btk tk 0 v=temper
