* ideal stand-in whose only noise is a resistor in series with inp
.param noise_ohm=10k supply_ohm=7746.5
.subckt preamp vdd vss inp inn vref ibias out
rnoise inp sensed {noise_ohm}
edifferential out vref sensed inn 40
rsupply vdd vss {supply_ohm} noisy=0
rbias ibias vss 1k noisy=0
.ends preamp
