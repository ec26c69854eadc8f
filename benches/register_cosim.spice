* Test register co-simulation

* The register runs in Icarus behind the tester's pins and its output bridges.
* The deck defines the d_cosim model test_register, because it names the
* compiled register by the project's path.
* Use one threshold, because an edge through the unknown band reads as two posedges in Verilog
.model tester_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)
.model register_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n)
ain [trst_src tld_src tdi_src tck_src] [trst_d tld_d tdi_d tck_d] tester_in
areg [trst_d tld_d tdi_d tck_d] [tdo_d en4_d en3_d en2_d en1_d en0_d] test_register
aout [en4_d en3_d en2_d en1_d en0_d] [sel4_src sel3_src sel2_src sel1_src sel0_src] register_out
