* jabtrim core with probe sources

* The instances of bandgap_core, with a source in series with each
* op-amp's inverting input (offset) and each op-amp's output (loop gain).
* Keep it in step with spice/bandgap_core.spice.
.subckt core_probe vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd vss

xbip a2 a1 b2 b1 e5 vss bipolar_array
xres b3 b2 e5 y x r4 vss resistor_array
xtrim vref r4 t0 t1 t2 t3 t4 vdd vss trim_ladder

* Offset sources
vos1 a2 a2_in dc 0
vos2 x x_in dc 0
xa1 b3 a2_in pb_out pbias nbias vdd vss opamp_a1
xa2 a1 x_in m1g_out pbias nbias vdd vss opamp_a2

* Loop injection at the op-amp outputs
vinj1 pb pb_out dc 0 ac 0
vinj2 m1g m1g_out dc 0 ac 0

xbias pb pc a2 b3 y vref m1g pbias nbias vdd vss bias_mirror
xstart pb pc a2 sense nbias vdd vss startup

* Estimated wire loads as in the core
cw_a1 a1 vss 20f
cw_a2 a2 vss 20f
cw_b1 b1 vss 10f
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
