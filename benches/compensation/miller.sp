compensation miller: the Miller capacitance from O2 to Y

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vsense y 0 dc {vdd/2}
vdrive o2 0 dc {vdd/2} ac 1

xdut y o2 vss compensation

.control
set num_threads=1
ac lin 1 1k 1k

* O2 is driven and Y held, so only the path from O2 to Y carries the current that vsense
* sees, and the plates' capacitance to VSS is left out
let impedance = 1 / i(vsense)
let c_miller_pf = 1e12 / (2 * pi * 1e3 * abs(imag(impedance)))
let c_value = real(c_miller_pf)

echo "c_miller_pf = $&c_value"
.endc

.end
