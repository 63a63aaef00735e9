* ideal stand-in with a second-order low-pass of q = 2 at 1 MHz after the gain of 40
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn 40
rseries a b 79.577 noisy=0
lseries b c 25.330u
cshunt c vref 1n
ebuffer out 0 c 0 1
rbias ibias vss 1k noisy=0
.ends preamp
