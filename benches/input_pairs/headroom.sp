input pmos headroom at 12 ua with the gate at vref, bulk at source against bulk at vdd

* condition
.lib cornerMOShv.lib mos_tt
.param vdd_v = 3.3
.temp 27

.param drain_v = 1.1
.param width = 1000u length = 1u fingers = 40
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* supplies
vdd vdd 0 {vdd_v}
vref vref 0 {vdd_v/2}
vdrain drain 0 {drain_v}

* bulk tied to source
itied vdd source_tied 12u
xtied drain_tied vref source_tied source_tied sg13_hv_pmos w={width} l={length} ng={fingers}
vsense_tied drain_tied drain 0

* bulk at vdd
iwell vdd source_well 12u
xwell drain_well vref source_well vdd sg13_hv_pmos w={width} l={length} ng={fingers}
vsense_well drain_well drain 0

.control
set num_threads=1
op

let vsg_tied = v(source_tied) - v(vref)
let vsg_well = v(source_well) - v(vref)
let headroom_tied = v(vdd) - v(source_tied)
let headroom_well = v(vdd) - v(source_well)
let vsd_tied = v(source_tied) - v(drain)
let vsd_well = v(source_well) - v(drain)

* hold the drain current, not the tail, to 12 ua; junction leakage at hot parts the two
let current_tied = i(vsense_tied)
let current_well = i(vsense_well)
let error_tied = abs(current_tied / 12e-6 - 1)
let error_well = abs(current_well / 12e-6 - 1)

let gm_id_tied = @n.xtied.nsg13_hv_pmos[gm] / current_tied
let gm_id_well = @n.xwell.nsg13_hv_pmos[gm] / current_well
let vsdsat_tied = @n.xtied.nsg13_hv_pmos[vdss]
let vsdsat_well = @n.xwell.nsg13_hv_pmos[vdss]

echo "vdd_v = $&v(vdd)"
echo "vref_v = $&v(vref)"
echo "drain_v = $&v(drain)"
echo "vs_source_bulk_v = $&v(source_tied)"
echo "vs_vdd_bulk_v = $&v(source_well)"
echo "vsg_source_bulk_v = $&vsg_tied"
echo "vsg_vdd_bulk_v = $&vsg_well"
echo "headroom_source_bulk_v = $&headroom_tied"
echo "headroom_vdd_bulk_v = $&headroom_well"
echo "gm_id = $&gm_id_tied"
echo "gm_id_vdd_bulk = $&gm_id_well"
echo "vsd_v = $&vsd_tied"
echo "vsd_vdd_bulk_v = $&vsd_well"
echo "vsdsat_v = $&vsdsat_tied"
echo "vsdsat_vdd_bulk_v = $&vsdsat_well"
echo "drain_current_a = $&current_tied"
echo "drain_current_vdd_bulk_a = $&current_well"
echo "drain_current_error = $&error_tied"
echo "drain_current_error_vdd_bulk = $&error_well"

if error_tied < 1e-3 & error_well < 1e-3
  echo "drain_current_check = pass"
else
  echo "drain_current_check = fail"
  quit 1
end
.endc

.end
