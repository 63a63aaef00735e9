* typical section with spaces and a unit suffix in its expression
.LIB cap_typ
.param cap_carea = 2 * 1.0f
.include capacitor_mod.lib
.ENDL cap_typ
