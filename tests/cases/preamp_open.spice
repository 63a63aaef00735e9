* broken stand-in: the output is left floating
.subckt preamp vdd vss inp inn vref ibias out
rsupply vdd vss 43421 noisy=0
rbias ibias vss 1k noisy=0
.ends preamp
