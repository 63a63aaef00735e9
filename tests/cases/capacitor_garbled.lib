* typical section with a cut-off expression
.LIB cap_typ
.param cap_carea = 1.5E-15 *
.include capacitor_mod.lib
.ENDL cap_typ
