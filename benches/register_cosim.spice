* Test register co-simulation

* The register runs in Icarus behind the tester's pins, the static trim pins
* and its output bridges. The deck defines the d_cosim model test_register,
* because it names the compiled register by the project's path.

* Static trim pins at the middle code 10000
rtr4 vddd trim_pin4 1k
rtr3 trim_pin3 0 1k
rtr2 trim_pin2 0 1k
rtr1 trim_pin1 0 1k
rtr0 trim_pin0 0 1k

* Use one threshold, because an edge through the unknown band reads as two posedges in Verilog
.model tester_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)
.model register_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n)
.model inverter d_inverter(rise_delay=100p fall_delay=100p)
ain [trim_pin4 trim_pin3 trim_pin2 trim_pin1 trim_pin0 trst_src tld_src tdi_src tck_src]
+ [pin4_d pin3_d pin2_d pin1_d pin0_d trst_d tld_d tdi_d tck_d] tester_in
areg [pin4_d pin3_d pin2_d pin1_d pin0_d trst_d tld_d tdi_d tck_d]
+ [trim4_n_d trim3_d trim2_d trim1_d trim0_d tdo_d sel4_d sel3_d sel2_d sel1_d sel0_d] test_register
aout [sel4_d sel3_d sel2_d sel1_d sel0_d] [sel4_src sel3_src sel2_src sel1_src sel0_src] register_out

* Invert trim[4] back, which the wrapper sends inverted
ainv4 trim4_n_d trim4_d inverter
atrim [trim4_d trim3_d trim2_d trim1_d trim0_d] [trim4_src trim3_src trim2_src trim1_src trim0_src] register_out
