** a long device two levels down, in a cell placed twice, beside kit subcircuits
.subckt range_hierarchy A B VSS
XTOP A B VSS range_middle
XBOTTOM B A VSS range_middle
XR A B rppd w=0.5e-6 l=1e-6 m=1
.ends

.subckt range_middle A B VSS
XLEAF A B VSS range_leaf
XC A VSS cap_cmim w=5.0e-6 l=5.0e-6 m=1
.ends

.subckt range_leaf A B VSS
MLONG A B VSS VSS sg13_hv_nmos w=1.00u l=12.00u ng=1 m=1
MSHORT B B VSS VSS sg13_hv_nmos w=1.00u l=1.00u ng=1 m=1
.ends
