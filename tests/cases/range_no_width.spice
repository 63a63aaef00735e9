.subckt range_no_width D G S B
MM1 D G S B sg13_hv_pmos l=1.00u ng=1 m=1
.ends
