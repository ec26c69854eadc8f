* jabtrim bandgap core

.subckt bandgap_core vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd vss

* Transistor stacks and Q5
xbip a2 a1 b2 b1 e5 vss bipolar_array

* R1 to R5 and the trim ladder on top of R4
xres b3 b2 e5 y x r4 vss resistor_array
xtrim vref r4 t0 t1 t2 t3 t4 vdd vss trim_ladder

* Loop 1 holds a2 at b3, loop 2 holds x at a1
xa1 b3 a2 pb pbias nbias vdd vss opamp_a1
xa2 a1 x m1g pbias nbias vdd vss opamp_a2

* Mirror, sinks, follower M1 and start-up
xbias pb pc a2 b3 y vref m1g pbias nbias vdd vss bias_mirror
xstart pb pc a2 sense vdd vss startup

* Estimated wire loads, 2 fF per 10 um of route
cw_a1 a1 vss 20f
cw_a2 a2 vss 20f
cw_b2 b2 vss 20f
cw_b3 b3 vss 20f
cw_e5 e5 vss 10f
cw_x x vss 20f
cw_y y vss 20f
cw_r4 r4 vss 10f
cw_vref vref vss 40f
cw_pb pb vss 40f
cw_m1g m1g vss 20f
cw_pbias pbias vss 20f
cw_nbias nbias vss 20f

.ends
