* ideal stand-in with a sine ripple on out: gain of 40 behind one pole at 796 kHz, tau 0.2 us,
* and a 200 kHz sine of peak-to-peak ripple in series with the output
.param ripple=4.6u
.subckt preamp vdd vss inp inn vref ibias out
edifferential a vref inp inn 40
rseries a c 1k noisy=0
cshunt c vref 200p
ebuffer d 0 c 0 1
vripple out d sin(0 {ripple/2} 200k)
rbias ibias vss 1k noisy=0
.ends preamp
