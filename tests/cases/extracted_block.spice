* a small block as Magic writes it, one device a finger, with one level of subcircuit
.subckt leaf A B VSS
X0 A B VSS VSS sg13_hv_nmos w=2u l=1u
X1 B B VSS VSS sg13_hv_nmos w=2u l=1u
.ends
.subckt block A B OUT VDD VSS
X0 OUT A VDD VDD sg13_hv_pmos w=4u l=1u
X1 net_1 net_2 VSS rppd l=17.13u w=2.25u
X2 OUT B cap_cmim w=20u l=20u
Xleaf A B VSS leaf
C0 OUT VSS 1.2f
R0 A net_1 3.1
.ends
