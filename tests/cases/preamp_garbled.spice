* a cut-off netlist
.subckt preamp vdd vss inp inn vref ibias out
edifferential out vref inp inn
rsupply vdd vss
