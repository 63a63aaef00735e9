* cap_cmim for the model reader tests, its model card split over two lines
.model cmim_core C (TC1=0 TNOM=27
+ CJ=cap_carea CJSW=50E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u w=7u sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
