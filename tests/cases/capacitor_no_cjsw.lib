* typical section whose model card has no CJSW
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitor_mod_no_cjsw.lib
.ENDL cap_typ
