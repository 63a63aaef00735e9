.subckt range_unknown_model D G S B
MM1 D G S B sg13_hv_nmoss w=1.00u l=20.00u ng=1 m=1
.ends
