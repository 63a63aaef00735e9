MM1 D G S B sg13_hv_nmos w=1.00u l=20.00u ng=1 m=1
