preamp ac: closed-loop gain, peaking, cmrr and supply rejection

vsupply vdd 0 dc {vdd} ac 0
vground vss 0 dc 0 ac 0
vreference vref 0 dc {vdd/2}
vdifferential difference 0 dc 0 ac 0
vcommon common 0 dc 0 ac 0
ecommon middle vref common 0 1
epositive inp middle difference 0 0.5
enegative inn middle difference 0 -0.5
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

* differential gain, ten points a decade from 100 Hz, so both band edges are sweep points
alter vdifferential acmag=1
ac dec 10 100 100meg
let gain = mag(v(out))
wrdata bode.txt v(out)
meas ac gain_1k find gain at=1e3
meas ac gain_250 find gain at=250
meas ac gain_2k2 find gain at=2.2e3
meas ac gain_min min gain from=99.9 to=10.01e3
meas ac gain_max max gain from=99.9 to=10.01e3
meas ac gain_peak max gain from=9.99e3 to=100.1e6
let peaking = 20 * log10(gain_peak / gain_1k)
if peaking < 0
  let peaking = 0
end

* common mode at 250 Hz
alter vdifferential acmag=0
alter vcommon acmag=1
ac lin 1 250 250
let common_gain = mag(v(out))

* supplies at 2.2 kHz
alter vcommon acmag=0
alter vsupply acmag=1
ac lin 1 2.2e3 2.2e3
let vdd_gain = mag(v(out))
alter vsupply acmag=0
alter vground acmag=1
ac lin 1 2.2e3 2.2e3
let vss_gain = mag(v(out))

* figures, in the plot of the differential sweep
setplot ac1
let cmrr = 20 * log10(gain_250 / ac2.common_gain)
let psrr_vdd = 20 * log10(gain_2k2 / ac3.vdd_gain)
let psrr_vss = 20 * log10(gain_2k2 / ac4.vss_gain)
echo "gain_min_vv = $&gain_min"
echo "gain_max_vv = $&gain_max"
echo "peaking_db = $&peaking"
echo "cmrr_db = $&cmrr"
echo "psrr_vdd_db = $&psrr_vdd"
echo "psrr_vss_db = $&psrr_vss"
.endc

.end
