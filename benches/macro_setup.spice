* jabtrim macro bench setup

* Static trim pins at the middle code 10000
rtr4 vddd trim4 1k
rtr3 trim3 0 1k
rtr2 trim2 0 1k
rtr1 trim1 0 1k
rtr0 trim0 0 1k

* Macro and the tester's load on the test pin
xdut vref atest trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 vddd vdd 0 jabtrim
rpin atest 0 10meg
cpin atest 0 50p

* Load on vref, none by default; the pin table allows 10 pF and 2 uA, taken as a resistor to ground
.param cload=0 iload=0
cload vref 0 {cload+1f}
rload vref 0 {1.25/(iload+1e-15)}

.option method=gear reltol=1e-4
