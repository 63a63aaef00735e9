* an extracted device of a kind that the counts do not know
.subckt block A B VSS
X0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
