* ideal stand-in whose gain falls over the band: one pole at 5 kHz
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn 40
rseries a c 1k noisy=0
cshunt c vref 31.831n
ebuffer out 0 c 0 1
rbias ibias vss 1k noisy=0
.ends preamp
