* jabtrim macro operating point hint

* Start the solver in the running state, not the zero-current one
* Hint only the mirror gate, the follower and the start-up sense node. The
* bipolar stack nodes move by 0.35 V over the corners, and a hint at their
* typical values made the operating point fail at slow_cold.
.nodeset v(xdut.pb)='vdd-1.2' v(vref)=1.23 v(xdut.xcore.m1g)=0.4 v(xdut.xcore.sense)={vdd}
