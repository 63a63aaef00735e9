* ideal stand-in whose gain rises over the band: one zero-pole high-pass at 1 kHz
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn 40
cseries a c 159.155n
rshunt c vref 1k noisy=0
ebuffer out 0 c 0 1
rbias ibias vss 1k noisy=0
.ends preamp
