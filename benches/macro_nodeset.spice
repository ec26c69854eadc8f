* jabtrim macro operating point hint

* Start the solver in the running state, not the zero-current one
.nodeset v(xdut.pb)='vdd-1.2' v(vref)=1.25 v(xdut.a1)=0.67 v(xdut.xcore.a2)=1.34 v(xdut.b3)=1.34 v(xdut.xcore.x)=0.67 v(xdut.xcore.m1g)=0.4 v(xdut.xcore.sense)={vdd}
