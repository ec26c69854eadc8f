* jabtrim analog macro

* The test register is a separate standard-cell block. Its trim and mux
* enable outputs arrive here on vddd and are driven by the buffers below.
.subckt jabtrim vref atest trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 vddd vdd vss

* Reference core
xcore vref a1 pb b3 b2 t0 t1 t2 t3 t4 vdd vss bandgap_core

* Drive the shifters from vddd
xbt0 tin0 trim0 vddd vss sg13g2_buf_1
xbt1 tin1 trim1 vddd vss sg13g2_buf_1
xbt2 tin2 trim2 vddd vss sg13g2_buf_1
xbt3 tin3 trim3 vddd vss sg13g2_buf_1
xbs0 sin0 sel0 vddd vss sg13g2_buf_1
xbs1 sin1 sel1 vddd vss sg13g2_buf_1
xbs2 sin2 sel2 vddd vss sg13g2_buf_1
xbs3 sin3 sel3 vddd vss sg13g2_buf_1
xbs4 sin4 sel4 vddd vss sg13g2_buf_1

* Invert bit 4 and take out_b, so that a missing vddd gives the middle code 10000
xit4 tin4 trim4 vddd vss sg13g2_inv_1

* Trim switch gates, high opens a switch
xlt0 tin0 t0 tb0 vddd vdd vss level_shifter
xlt1 tin1 t1 tb1 vddd vdd vss level_shifter
xlt2 tin2 t2 tb2 vddd vdd vss level_shifter
xlt3 tin3 t3 tb3 vddd vdd vss level_shifter
xlt4 tin4 tb4 t4 vddd vdd vss level_shifter

* Mux enables
xls0 sin0 en0 eb0 vddd vdd vss level_shifter
xls1 sin1 en1 eb1 vddd vdd vss level_shifter
xls2 sin2 en2 eb2 vddd vdd vss level_shifter
xls3 sin3 en3 eb3 vddd vdd vss level_shifter
xls4 sin4 en4 eb4 vddd vdd vss level_shifter

* Test port
xmux vref a1 pb b3 b2 atest en0 en1 en2 en3 en4 vdd vss test_mux

* Estimated wire loads of the long runs to the test pin and the shifters
cw_atest atest vss 100f
cw_t0 t0 vss 30f
cw_t1 t1 vss 30f
cw_t2 t2 vss 30f
cw_t3 t3 vss 30f
cw_t4 t4 vss 30f
cw_a1 a1 vss 50f
cw_pb pb vss 50f
cw_b3 b3 vss 50f
cw_b2 b2 vss 50f

.ends
