preamp op: supply current and input-referred offset

.csparam gain = 40

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
ibias ibias vss dc 4u

xdut vdd vss vref vref vref ibias out preamp
cload out vss {cload}

.control
set num_threads=1
op

* the bias reference flows from vdd through the cell, so it is in this current
let idd = -i(vsupply) * 1e6
let vos = (v(out) - v(vref)) / gain * 1e3

echo "idd_ua = $&idd"
echo "vos_mv = $&vos"
.endc

.end
