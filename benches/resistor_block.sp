resistor_array testbench

* Hold each port near its voltage in the core, through 1 kohm
vb3 b3s 0 1.41
rb3 b3s b3 1k
vb2 b2s 0 1.30
rb2 b2s b2 1k
ve5 e5s 0 0.60
re5 e5s e5 1k
vy ys 0 0.49
ry ys y 1k
vx xs 0 0.71
rx xs x 1k
vr4 r4s 0 1.20
rr4 r4s r4 1k

xdut b3 b2 e5 y x r4 0 resistor_array

.control
set num_threads=1
op

* R1 and R2 alone carry their ports' currents, and R3 the rest of y's
let i1 = -i(vb3)
let i2 = -i(ve5)
let i3 = i(vy) - i2
let r1 = (v(b3) - v(b2)) / i1
let r2 = (v(e5) - v(y)) / i2
let r3 = (v(x) - v(y)) / i3
let r4 = (v(r4) - v(x)) / -i(vr4)
let r1_kohm = r1 / 1000
let r2_r1_err_pct = 100 * (r2 / r1 - 1)
let r3_r1_err_pct = 100 * (r3 / (2 * r1) - 1)
let r4_r3 = r4 / r3
echo "r1_kohm = $&r1_kohm"
echo "r2_r1_err_pct = $&r2_r1_err_pct"
echo "r3_r1_err_pct = $&r3_r1_err_pct"
echo "r4_r3 = $&r4_r3"
.endc
.end
