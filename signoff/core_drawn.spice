* The core is its extracted layout, which carries its own inner wiring: no estimated inner loads.
.param core_wires=0
