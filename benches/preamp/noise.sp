preamp noise: input-referred noise over 300 Hz to 10 kHz and the noise efficiency factor

.csparam nef_band = 9.7e3

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vdifferential difference 0 dc 0 ac 1
epositive inp vref difference 0 0.5
enegative inn vref difference 0 -0.5
ibias ibias vss dc 4u

xdut vdd vss inp inn vref ibias out preamp
cload out vss {cload}

* reads the simulation temperature back for the noise efficiency factor
rprobe probe 0 1k noisy=0
iprobe probe 0 dc 0

* a first guess at the operating point, from the points bench on the schematic, which saves the
* gmin stepping that a cold start of the extracted netlist takes; the solution is found with it released
.nodeset v(out)={vdd/2} v(xdut.fb)={vdd/2} v(xdut.sp)={vdd-1.02} v(xdut.sf)={vdd-1.02} v(ibias)={vdd-0.825}
+ v(xdut.tp)={vdd-0.21} v(xdut.tf)={vdd-0.21} v(xdut.pc)={vdd-0.98} v(xdut.x)=0.9 v(xdut.y)=0.9 v(xdut.o2)=1.05
+ v(xdut.nb)=1.0

.control
set num_threads=1
op
let supply = -i(vsupply)
let kelvin = @rprobe[temp] + 273.15
let band = nef_band

* twenty points a decade from 300 Hz stop at 9486.8 Hz, so a second sweep adds the top of the band
noise v(out) vdifferential dec 20 300 10e3
wrdata noise.txt noise1.inoise_spectrum
noise v(out) vdifferential lin 2 9486.833 10e3
let vn = sqrt(noise2.inoise_total ^ 2 + noise4.inoise_total ^ 2)
let band = op1.band
let supply = op1.supply
let kelvin = op1.kelvin
let thermal_voltage = 1.380649e-23 * kelvin / 1.602176634e-19
let nef = vn * sqrt(2 * supply / (3.14159265358979 * thermal_voltage * 4 * 1.380649e-23 * kelvin * band))
let vn_uv = vn * 1e6

echo "vn_uvrms = $&vn_uv"
echo "nef = $&nef"
.endc

.end
