* ideal stand-in: gain of 40 behind one pole at 100 kHz, tau 1.5915 us
.param gain=40
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn {gain}
rseries a c 1k noisy=0
cshunt c vref 1.5915n
ebuffer out 0 c 0 1
rbias ibias vss 1k noisy=0
.ends preamp
