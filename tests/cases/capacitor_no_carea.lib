* typical section that sets no cap_carea
.LIB cap_typ
.param cap_cpara = 1.0
.include capacitor_mod.lib
.ENDL cap_typ
