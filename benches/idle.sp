jabtrim idle current

.include $ROOT/spice/bandgap_core.spice
.include $ROOT/spice/jabtrim.spice

* Supplies with their own sense sources
vdd vdd_src 0 {vdd}
vsense_vdd vdd_src vdd 0
vddd vddd_src 0 {vddd}
vsense_vddd vddd_src vddd 0

* Middle trim code, mux off
rtr4 vddd trim4 1k
rtr3 trim3 0 1k
rtr2 trim2 0 1k
rtr1 trim1 0 1k
rtr0 trim0 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

xdut vref atest trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 vddd vdd 0 jabtrim
rpin atest 0 10meg
cpin atest 0 50p

.nodeset v(xdut.pb)='vdd-1.2' v(vref)=1.25 v(xdut.a1)=0.71 v(xdut.xcore.a2)=1.41 v(xdut.b3)=1.41 v(xdut.xcore.x)=0.71 v(xdut.xcore.m1g)=0.4 v(xdut.xcore.sense)={vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vref) i(vsense_vdd) i(vsense_vddd)
tran 50n 60u
meas tran idd_a avg i(vsense_vdd) from=40u to=60u
meas tran iddd_a avg i(vsense_vddd) from=40u to=60u
meas tran vref_end find v(vref) at=60u
let idd_ua = (idd_a + iddd_a) * 1e6
let iddd_ua = iddd_a * 1e6
echo "vref_v = $&vref_end"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
