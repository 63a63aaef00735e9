* a cut-off netlist
.subckt res_1sq A B VSS
r1 A B {r_1sq}
.ends

.subckt res_4sq A B VSS
r1 A B {r_4sq}
.ends

.subckt res_23sq A B VSS
r1 A B {r_23sq}
.ends

.subckt res_ratio A M B VSS
r1 A M {r1
