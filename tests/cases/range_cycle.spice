.subckt range_cycle A B
XSELF A B range_cycle
MM1 A B A A sg13_hv_nmos w=1.00u l=20.00u ng=1 m=1
.ends
