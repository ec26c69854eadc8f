* jabtrim macro bench setup

* Macro and the tester's load on the test pin
xdut vref atest trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 vddd vdd 0 jabtrim
rpin atest 0 10meg
cpin atest 0 50p

* Load on vref, none by default; the pin table allows 10 pF and 2 uA, taken as a resistor to ground
.param cload=0 iload=0
cload vref 0 {cload+1f}
rload vref 0 {1.25/(iload+1e-15)}

.option method=gear reltol=1e-4
