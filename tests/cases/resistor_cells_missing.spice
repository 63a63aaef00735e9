* the resistor block's stand-ins without the ratio pair
.subckt res_1sq A B VSS
r1 A B {r_1sq}
.ends

.subckt res_4sq A B VSS
r1 A B {r_4sq}
.ends

.subckt res_23sq A B VSS
r1 A B {r_23sq}
.ends
