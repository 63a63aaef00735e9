* ideal stand-in whose loop is an integrator of 100 uS into 1 pF, a pole at 397.9 kHz and a 1/40 divider
.subckt input_pairs INP INN VREF FB DP1 DP2 DF1 DF2 SP SF VSS
gforward DP1 VSS FB VREF 100u
.ends input_pairs
.subckt preamp VDD VSS INP INN VREF IBIAS OUT
xpairs INP INN VREF FB Y X Y X SP SF VSS input_pairs
cintegrator Y VSS 1p
rleak Y VSS 1g noisy=0
ebuffer n1 0 Y VSS 1
rpole n1 n2 1k noisy=0
cpole n2 0 400p
eout OUT 0 n2 0 1
r1 OUT FB 39k noisy=0
r2 FB VREF 1k noisy=0
rbias IBIAS VSS 1k noisy=0
rx X VSS 1k noisy=0
.ends preamp
