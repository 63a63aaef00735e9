** no ng is read as one finger, so this finger is 12 um wide
.subckt range_no_fingers D G S B
MM1 D G S B sg13_hv_pmos w=12.00u l=1.00u m=1
.ends
