bipolar_array testbench

* Supply for the bias sources
vdd vdd 0 {vdd}

* Feed the stacks and Q5 as the core does, each source with 10 Mohm across it
ia vdd a2 10u
ra vdd a2 10meg
ib vdd b2 5u
rb vdd b2 10meg
i5 e5 0 5u
r5 e5 0 10meg

xdut a2 a1 b2 b1 e5 0 bipolar_array

* Thermal voltage times the emission coefficient of the kit's npn13G2 card
* (nf 1.018, tnf 1.5e-4 per K), so that the figure sees the array and not the
* card's ideality, which alone reads 0.8 % high at -40 C and 2.7 % at 85 C.
bnvt nvt 0 v = 1.018 * (1 + 1.5e-4 * (temper - 27)) * 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let dvbe2_mv = 1000 * (v(a2) - v(b2))
let dvbe1_mv = 1000 * (v(a1) - v(b1))
let ideal_mv = 1000 * v(nvt) * ln(8)
let dvbe2_err_pct = 100 * (dvbe2_mv / (2 * ideal_mv) - 1)
let dvbe1_err_pct = 100 * (dvbe1_mv / ideal_mv - 1)
print v(a2) v(a1) v(b2) v(b1) v(e5)
echo "dvbe2_mv = $&dvbe2_mv"
echo "dvbe2_err_pct = $&dvbe2_err_pct"
echo "dvbe1_err_pct = $&dvbe1_err_pct"
.endc
.end
