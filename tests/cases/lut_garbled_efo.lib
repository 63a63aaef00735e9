* efo values that are not usable
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      efo           =  -1.0
.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      efo           =  1.1.5
