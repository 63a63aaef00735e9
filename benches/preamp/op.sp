preamp op: supply current and input-referred offset

.csparam gain = 40

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
ibias ibias vss dc 4u

xdut vdd vss vref vref vref ibias out preamp
cload out vss {cload}

* a first guess at the operating point, from the points bench on the schematic, which saves the
* gmin stepping that a cold start of the extracted netlist takes; the solution is found with it released
.nodeset v(out)={vdd/2} v(xdut.fb)={vdd/2} v(xdut.sp)={vdd-1.02} v(xdut.sf)={vdd-1.02} v(ibias)={vdd-0.825}
+ v(xdut.tp)={vdd-0.21} v(xdut.tf)={vdd-0.21} v(xdut.pc)={vdd-0.98} v(xdut.x)=0.9 v(xdut.y)=0.9 v(xdut.o2)=1.05
+ v(xdut.nb)=1.0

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
