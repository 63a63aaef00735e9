* ideal stand-in of the preamplifier: gain 40, common-mode and supply leaks, a resistor load on vdd
.param gain=40 common_leak=4e-3 vdd_leak=2e-3 vss_leak=8e-3 offset=0 supply_ohm=43421
.subckt preamp vdd vss inp inn vref ibias out
ehalf half 0 inp 0 0.5
ecommon_sum common_sum half inn 0 0.5
edifferential a vref inp inn {gain}
ecommon b a common_sum vref {common_leak}
esupply c b vdd 0 {vdd_leak}
eground d c vss 0 {vss_leak}
eoffset out d offset_node 0 1
voffset offset_node 0 dc {offset}
rsupply vdd vss {supply_ohm} noisy=0
rbias ibias vss 1k noisy=0
.ends preamp
