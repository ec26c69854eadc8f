double injection on a loop of known margin

* Amplifier: 10 mS into 200 kohm and 1.2732 nF, so its output impedance loads the break
g1 out 0 f 0 10m
ro out 0 200k
co out 0 1.2732n

* Break point: series voltage source and shunt current source
vinj n out dc 0 ac 0
iinj 0 n dc 0 ac 0

* Load side: 200 kohm and 0.3183 nF, then a buffered pole at 1 MHz
rl n 0 200k
cl n 0 0.3183n
e1 e 0 n 0 1
r2 e f 1k
c2 f 0 159.15p

.control
set num_threads=1

* Voltage, then current injection
alter vinj acmag=1
ac dec 100 10 100meg
let tv = -v(out) / v(n)
alter vinj acmag=0
alter iinj acmag=1
ac dec 100 10 100meg
let iy = i(vinj)
let ti = iy / (1 - iy)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)

* Loop gain by hand: 1000 / ((1 + s/w1)(1 + s/w2)), w1 = 2 pi 1 kHz, w2 = 2 pi 1 MHz
let s = 2 * pi * frequency * j(1)
let hand = 1000 / ((1 + s / (2 * pi * 1e3)) * (1 + s / (2 * pi * 1.0000e6)))

* Phase margin of each
let hand_db = db(hand)
let hand_ph = 180 / pi * cph(hand)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let tv_db = db(tv)
let tv_ph = 180 / pi * cph(tv)
meas ac hand_ugf when hand_db=0 fall=1
meas ac hand_phase find hand_ph when hand_db=0 fall=1
meas ac loop_ugf when loop_db=0 fall=1
meas ac loop_phase find loop_ph when loop_db=0 fall=1
meas ac tv_ugf when tv_db=0 fall=1
meas ac tv_phase find tv_ph when tv_db=0 fall=1
let pm_hand = 180 + hand_phase
let pm_double = 180 + loop_phase
let pm_voltage = 180 + tv_phase
echo "pm_hand_deg = $&pm_hand"
echo "pm_double_injection_deg = $&pm_double"
echo "pm_voltage_only_deg = $&pm_voltage"
.endc
.end
