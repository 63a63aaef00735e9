* ideal stand-in that rings on: a lossless lc at 200 kHz after the gain of 40
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn 40
lseries a c 633.26u
cshunt c vref 1n
ebuffer out 0 c 0 1
rbias ibias vss 1k noisy=0
.ends preamp
