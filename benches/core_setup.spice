* jabtrim core bench setup

* Middle trim code 10000 through pin resistance
rt4 vdd t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Start the solver in the running state, not the zero-current one
.nodeset v(pb)='vdd-1.2' v(vref)=1.25 v(a1)=0.67 v(xcore.a2)=1.34 v(b3)=1.34 v(xcore.x)=0.67 v(xcore.m1g)=0.4 v(xcore.sense)={vdd}
.option method=gear reltol=1e-4
