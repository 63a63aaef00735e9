.subckt range_unparsed D G S B
MM1 D G S B sg13_hv_nmos w=1.00u l={length} ng=1 m=1
.ends
