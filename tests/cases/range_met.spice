** every bound of the hv model range exactly met
.subckt range_met D G S B
MNSHORT D G S B sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MNLONG D G S B sg13_hv_nmos w=1.00u l=10.00u ng=1 m=1
MPSHORT D G S B sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MPLONG D G S B sg13_hv_pmos w=1.00u l=10.00u ng=1 m=1
MNARROW D G S B sg13_hv_nmos w=0.30u l=1.00u ng=1 m=1
MWIDE D G S B sg13_hv_pmos w=40u l=1.00u ng=4 m=1
MPNMOSLENGTH D G S B sg13_hv_pmos w=1.00u l=0.44u ng=1 m=1
MMETRES D G S B sg13_hv_nmos w=3e-7 l=4.5e-7 ng=1 m=1
MNANO D G S B sg13_hv_nmos w=300n l=450N ng=1
MMILLI D G S B sg13_hv_nmos w=0.0003m l=0.01m ng=1 m=1
MCONTINUED D G S B sg13_hv_pmos
+ w=20.00u l=10.00u
+ ng=2 m=1
.ends
