.subckt range_multiplier D G S B
MM1 D G S B sg13_hv_nmos w=1.00u l=1.00u ng=1 m=2
.ends
