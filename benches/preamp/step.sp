preamp step: settling and ringing after a 1 mV differential input step

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vdifferential difference 0 dc 0 pwl(0 0 10u 0 10.01u 1m)
epositive inp vref difference 0 0.5
enegative inn vref difference 0 -0.5
ibias ibias vss dc 4u

xdut vdd vss inp inn vref ibias out preamp
cload out vss {cload}

* a first guess at the operating point, from the points bench on the schematic, which saves the
* gmin stepping that a cold start of the extracted netlist takes; the solution is found with it released
.nodeset v(out)={vdd/2} v(xdut.fb)={vdd/2} v(xdut.sp)={vdd-1.02} v(xdut.sf)={vdd-1.02} v(ibias)={vdd-0.825}
+ v(xdut.tp)={vdd-0.21} v(xdut.tf)={vdd-0.21} v(xdut.pc)={vdd-0.98} v(xdut.x)=0.9 v(xdut.y)=0.9 v(xdut.o2)=1.05
+ v(xdut.nb)=1.0

.control
set num_threads=1
tran 50n 40u

* the step is measured between the settled levels before it and at the end
meas tran before avg v(out) from=5u to=10u
meas tran after avg v(out) from=35u to=40u
let error = abs(v(out) - after) / abs(after - before)
meas tran settled when error=1e-3 cross=last

* meas keeps 7 significant digits, a microvolt at the output level, so the ripple is
* taken from out less its settled level
let deviation = v(out) - after
meas tran highest max deviation from=30u to=40u
meas tran lowest min deviation from=30u to=40u

let settle = (settled - 10.01u) * 1e6
let ringing = (highest - lowest) * 1e6
let gain = (after - before) / 1m

echo "step_gain_vv = $&gain"
echo "settle_us = $&settle"
echo "ripple_uv = $&ringing"
.endc

.end
