** every bound of the hv model range passed by one rounding step
.subckt range_passed D G S B
MNLONG D G S B sg13_hv_nmos w=1.00u l=10.01u ng=1 m=1
MNSHORT D G S B sg13_hv_nmos w=1.00u l=0.44u ng=1 m=1
MPLONG D G S B sg13_hv_pmos w=1.00u l=10.01u ng=1 m=1
MPSHORT D G S B sg13_hv_pmos w=1.00u l=0.39u ng=1 m=1
MNARROW D G S B sg13_hv_nmos w=0.29u l=1.00u ng=1 m=1
MWIDE D G S B sg13_hv_pmos w=40.04u l=1.00u ng=4 m=1
MBOTH D G S B sg13_hv_nmos w=10.01u l=0.44u ng=1 m=1
MINSIDE D G S B sg13_hv_nmos w=5.00u l=5.00u ng=1 m=1
MCONTINUED D G S B sg13_hv_nmos w=1.00u
+ l=10.01u ng=1 m=1
.ends
