feedback divider: R1, R2 and R1/R2 at the largest output swing

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
vswing out vref dc 0.2

xdut out fb vref vss feedback

.control
set num_threads=1
op

* FB drives only gates in the preamplifier, so R1 and R2 carry one current
let current = -i(vswing)
let r1 = (v(out) - v(fb)) / current
let r2 = (v(fb) - v(vref)) / current
let r1_kohm = r1 / 1e3
let r2_kohm = r2 / 1e3
let ratio = r1 / r2

echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "ratio = $&ratio"
.endc

.end
