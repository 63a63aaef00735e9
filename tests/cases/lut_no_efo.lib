* efo only outside the pmos card
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      efo           =  1.0
.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      nfclw         =  2e-07
.param spare = 1
+ efo           =  1.3
.model sg13g2_hv_pmos_psp_rf pspnqs103va       type          =  -1
+ level         =  103.60                      efo           =  1.152
