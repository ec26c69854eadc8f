* Static trim pins straight into the macro

* Middle code 10000
rtr4 vddd trim4 1k
rtr3 trim3 0 1k
rtr2 trim2 0 1k
rtr1 trim1 0 1k
rtr0 trim0 0 1k
