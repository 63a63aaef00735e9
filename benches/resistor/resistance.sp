head-corrected resistors: each cell across 1 V, its error against n squares of 260 ohm, and R1/R2 against 23

* every low end sits at the mid-supply reference, as the preamplifier's divider does, and the
* substrate at 0 V, so the bodies see the supply's share of depletion at each corner
vreference vref 0 dc {vdd/2}

vone one vref dc 1
xone one vref 0 res_1sq

vfour four vref dc 1
xfour four vref 0 res_4sq

vtwenty twenty vref dc 1
xtwenty twenty vref 0 res_23sq

* the pair as a divider, M open
vpair top vref dc 1
xpair top middle vref 0 res_ratio

.control
set num_threads=1
op

let r_1sq = 1 / -i(vone)
let r_4sq = 1 / -i(vfour)
let r_23sq = 1 / -i(vtwenty)
let r1 = (v(top) - v(middle)) / -i(vpair)
let r2 = (v(middle) - v(vref)) / -i(vpair)

let error_1sq_pct = 100 * (r_1sq / 260 - 1)
let error_4sq_pct = 100 * (r_4sq / 1040 - 1)
let error_23sq_pct = 100 * (r_23sq / 5980 - 1)
let ratio = r1 / r2
let ratio_error_pct = 100 * (ratio / 23 - 1)
let gain = 1 + ratio

* the single 23-square body over the single one-square body, whose heads do not cancel
let single_ratio = r_23sq / r_1sq
let single_ratio_error_pct = 100 * (single_ratio / 23 - 1)
let single_gain = 1 + single_ratio

echo "r_1sq_ohm = $&r_1sq"
echo "r_4sq_ohm = $&r_4sq"
echo "r_23sq_ohm = $&r_23sq"
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "error_1sq_pct = $&error_1sq_pct"
echo "error_4sq_pct = $&error_4sq_pct"
echo "error_23sq_pct = $&error_23sq_pct"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "gain = $&gain"
echo "single_ratio_error_pct = $&single_ratio_error_pct"
echo "single_gain = $&single_gain"
.endc

.end
