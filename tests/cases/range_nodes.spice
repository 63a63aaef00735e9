.subckt range_nodes D G S B
MM1 D G S sg13_hv_nmos w=1.00u l=20.00u ng=1 m=1
.ends
