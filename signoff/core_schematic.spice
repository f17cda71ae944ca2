* The core is its schematic: ip/th.spice and benches/core_static.spice add its estimated inner wire loads.
.param core_wires=1
