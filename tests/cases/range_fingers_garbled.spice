.subckt range_fingers_garbled D G S B
MM1 D G S B sg13_hv_nmos w=4.00u l=1.00u ng=2.5 m=1
.ends
