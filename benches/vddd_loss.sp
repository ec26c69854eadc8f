jabtrim level shifters with vddd lost

.csparam vdd_v={vdd}
.csparam vddd_v={vddd}

* vdd ramps once and stays up while vddd comes and goes: up at 150 us,
* 1.08 V from 260 to 360 us, a 1 us fall at 400 us, back at 600 us, a 1 ms
* fall from 800 us, a 1 ms rise from 2 ms, a 1 us fall to 0.5 V at 3.2 ms
* that stops there, and back at 3.4 ms
vdd vdd 0 pwl(0 0 100u {vdd})
vddd vddd 0 pwl(0 0 150u 0 151u {vddd} 260u {vddd} 261u 1.08 360u 1.08 361u {vddd}
+ 400u {vddd} 401u 0 600u 0 601u {vddd} 800u {vddd} 1800u 0 2000u 0 3000u {vddd}
+ 3200u {vddd} 3201u 0.5 3400u 0.5 3401u {vddd} 3500u {vddd})

* Tester: trst_n goes low once vddd has gone and is let go 30 to 50 us after
* vddd is back, then a clock edge loads a 1 into every flop. The edges take
* 10 ns, because 1 us edges stopped the solver in the flops at slow_cold.
vtrst trst 0 pwl(0 0 180u 0 180.01u {vddd} 510u {vddd} 510.01u 0 650u 0 650.01u {vddd}
+ 1910u {vddd} 1910.01u 0 3050u 0 3050.01u {vddd} 3310u {vddd} 3310.01u 0 3450u 0 3450.01u {vddd})
vtck tck 0 pwl(0 0 200u 0 200.01u {vddd} 201u {vddd} 201.01u 0 670u 0 670.01u {vddd} 671u {vddd}
+ 671.01u 0 3070u 0 3070.01u {vddd} 3071u {vddd} 3071.01u 0)

* Enable flops of the register, reset by trst_n. A capacitor on each flop's
* output latch tips it to power up at 1, the worst case of an unknown state,
* until its reset takes hold while vddd rises.
xff0 sel0 selb0 tck vddd trst vddd 0 sg13g2_dfrbp_1
xff1 sel1 selb1 tck vddd trst vddd 0 sg13g2_dfrbp_1
xff2 sel2 selb2 tck vddd trst vddd 0 sg13g2_dfrbp_1
xff3 sel3 selb3 tck vddd trst vddd 0 sg13g2_dfrbp_1
xff4 sel4 selb4 tck vddd trst vddd 0 sg13g2_dfrbp_1
ctip0 xff0.net5 vddd 20f
ctip1 xff1.net5 vddd 20f
ctip2 xff2.net5 vddd 20f
ctip3 xff3.net5 vddd 20f
ctip4 xff4.net5 vddd 20f
ctipb0 xff0.net1 0 20f
ctipb1 xff1.net1 0 20f
ctipb2 xff2.net1 0 20f
ctipb3 xff3.net1 0 20f
ctipb4 xff4.net1 0 20f

* Trim pins at code 01111 from drivers on vddd, so that every trim shifter
* leaves its power-up state while vddd is up
rtr0 vddd trim0 1k
rtr1 vddd trim1 1k
rtr2 vddd trim2 1k
rtr3 vddd trim3 1k
rtr4 trim4 0 1k

* Shifters wired as in the macro
xbt0 tin0 trim0 vddd 0 sg13g2_buf_1
xbt1 tin1 trim1 vddd 0 sg13g2_buf_1
xbt2 tin2 trim2 vddd 0 sg13g2_buf_1
xbt3 tin3 trim3 vddd 0 sg13g2_buf_1
xit4 tin4 trim4 vddd 0 sg13g2_inv_1
xbs0 sin0 sel0 vddd 0 sg13g2_buf_1
xbs1 sin1 sel1 vddd 0 sg13g2_buf_1
xbs2 sin2 sel2 vddd 0 sg13g2_buf_1
xbs3 sin3 sel3 vddd 0 sg13g2_buf_1
xbs4 sin4 sel4 vddd 0 sg13g2_buf_1
xlt0 tin0 t0 tb0 vddd vdd 0 level_shifter
xlt1 tin1 t1 tb1 vddd vdd 0 level_shifter
xlt2 tin2 t2 tb2 vddd vdd 0 level_shifter
xlt3 tin3 t3 tb3 vddd vdd 0 level_shifter
xlt4 tin4 tb4 t4 vddd vdd 0 level_shifter
xls0 sin0 en0 eb0 vddd vdd 0 level_shifter
xls1 sin1 en1 eb1 vddd vdd 0 level_shifter
xls2 sin2 en2 eb2 vddd vdd 0 level_shifter
xls3 sin3 en3 eb3 vddd vdd 0 level_shifter
xls4 sin4 en4 eb4 vddd vdd 0 level_shifter

* Loads: trim switch gates behind 100k, mux inputs and wiring
rg0 t0 g0 100k
rg1 t1 g1 100k
rg2 t2 g2 100k
rg3 t3 g3 100k
rg4 t4 g4 100k
cg0 g0 0 1p
cg1 g1 0 1p
cg2 g2 0 1p
cg3 g3 0 1p
cg4 g4 0 1p
cen0 en0 0 50f
cen1 en1 0 50f
cen2 en2 0 50f
cen3 en3 0 50f
cen4 en4 0 50f

.control
set num_threads=1
echo "running vdd up, vddd up, at 1.08 V, lost fast, slowly and to 0.5 V, and back"

* Cap the step at 0.2 us. With 0.5 us the flops stopped the solver at
* slow_cold once vddd had fallen to 0.5 V, with the detector drawn in 10 um
* segments.
tran 0.1u 3.5m 0 0.2u
let half = vdd_v / 2

* Closed mux gates and the highest mux enable at each moment
let closed = (v(en0) gt half) + (v(en1) gt half) + (v(en2) gt half) + (v(en3) gt half) + (v(en4) gt half)
let enable_top = v(en0)
foreach node en1 en2 en3 en4
  let enable_top = (enable_top + v($node) + abs(enable_top - v($node))) / 2
end

* Written state before each loss, power-up state 100 us after each fall.
* Each reading starts from 1 MV, so that a measure that fails is counted as
* an error and not as the last reading.
let written_err = 0
let loss_err = 0
foreach when 350u 399u 799u 3199u
  foreach node en0 en1 en2 en3 en4 t0 t1 t2 t3 tb4
    let level = 1e6
    meas tran level find v($node) at=$when
    let error = abs(vdd_v - level)
    let written_err = (written_err + error + abs(written_err - error)) / 2
  end
  foreach node eb0 eb1 eb2 eb3 eb4 tb0 tb1 tb2 tb3 t4
    let level = 1e6
    meas tran level find v($node) at=$when
    let error = abs(level)
    let written_err = (written_err + error + abs(written_err - error)) / 2
  end
end
foreach when 501u 1900u 3301u
  foreach node en0 en1 en2 en3 en4 t0 t1 t2 t3 tb4
    let level = 1e6
    meas tran level find v($node) at=$when
    let error = abs(level)
    let loss_err = (loss_err + error + abs(loss_err - error)) / 2
  end
  foreach node eb0 eb1 eb2 eb3 eb4 tb0 tb1 tb2 tb3 t4
    let level = 1e6
    meas tran level find v($node) at=$when
    let error = abs(vdd_v - level)
    let loss_err = (loss_err + error + abs(loss_err - error)) / 2
  end
end

* Mux gates closed at once while vddd returns and the register is unknown,
* 99 where the measure fails
let gates_up = 99
let gates_a = 99
let gates_b = 99
let gates_c = 99
meas tran gates_up max closed from=140u to=199u
meas tran gates_a max closed from=590u to=669u
meas tran gates_b max closed from=1990u to=3069u
meas tran gates_c max closed from=3390u to=3500u
let return_gates = gates_up
meas tran enable_up max enable_top from=140u to=199u
meas tran enable_a max enable_top from=590u to=669u
meas tran enable_b max enable_top from=1990u to=3069u
meas tran enable_c max enable_top from=3390u to=3500u
let enable_a = (enable_up + enable_a + abs(enable_up - enable_a)) / 2
let enable_b = (enable_b + enable_c + abs(enable_b - enable_c)) / 2
let return_enable_mv = 1e3 * (enable_a + enable_b + abs(enable_a - enable_b)) / 2
let return_gates = (return_gates + gates_a + abs(return_gates - gates_a)) / 2
let return_gates = (return_gates + gates_b + abs(return_gates - gates_b)) / 2
let return_gates = (return_gates + gates_c + abs(return_gates - gates_c)) / 2

* Highest level an unknown register output reaches while vddd returns
meas tran unknown_up max v(sin2) from=140u to=199u
meas tran unknown_b max v(sin2) from=1990u to=3049u

* vddd level at which the loss detector switches, on the 1 ms fall and rise,
* 99 V where it never does
let detect_fall = 99
let detect_rise = 99
meas tran detect_fall find v(vddd) when v(xls2.lost)=half rise=1 td=800u
meas tran detect_rise find v(vddd) when v(xls2.lost)=half fall=1 td=2000u
let detect_high = (detect_fall + detect_rise + abs(detect_fall - detect_rise)) / 2
let detect_margin_mv = (1.08 - detect_high) * 1e3

* Time from the start of the 1 us falls to PB's gate and trim bit 0 opening
meas tran open_a trig at=400u targ v(en2) val=half fall=1 td=400u
meas tran open_c trig at=3200u targ v(en2) val=half fall=1 td=3200u
meas tran trim_a trig at=400u targ v(t0) val=half fall=1 td=400u
meas tran trim_c trig at=3200u targ v(t0) val=half fall=1 td=3200u
let open_a = (open_a + trim_a + abs(open_a - trim_a)) / 2
let open_c = (open_c + trim_c + abs(open_c - trim_c)) / 2
let loss_delay_us = 1e6 * (open_a + open_c + abs(open_a - open_c)) / 2

* Static vdd current of one shifter with vddd up, at its corner level and at 1.08 V
meas tran idd_corner avg i(vdd) from=220u to=250u
meas tran idd_low avg i(vdd) from=320u to=350u
let shifter_idd_na = 1e8 * (abs(idd_corner) + abs(idd_low) + abs(abs(idd_corner) - abs(idd_low))) / 2

let written_err_mv = written_err * 1e3
let loss_err_mv = loss_err * 1e3
echo "detect_fall_v = $&detect_fall"
echo "detect_rise_v = $&detect_rise"
echo "detect_margin_mv = $&detect_margin_mv"
echo "unknown_peak_v = $&unknown_up"
echo "unknown_slow_peak_v = $&unknown_b"
echo "shifter_idd_na = $&shifter_idd_na"
echo "written_err_mv = $&written_err_mv"
echo "loss_delay_us = $&loss_delay_us"
echo "loss_err_mv = $&loss_err_mv"
echo "return_enable_mv = $&return_enable_mv"
echo "return_gates = $&return_gates"
.endc
.end
