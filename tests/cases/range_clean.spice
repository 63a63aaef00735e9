.subckt range_clean D G S B
MM1 D G S B sg13_hv_pmos w=20.00u l=2.00u ng=4 m=1
MM2 D G S B sg13_hv_nmos w=2.00u l=2.00u ng=1 m=1
.ends
