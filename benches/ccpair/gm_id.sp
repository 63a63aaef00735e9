common-centroid pairs: gm/ID of each side at the operating point of the offset bench

* the pairs run as in offset.sp, with the loop open and a fixed differential input of 1 mV;
* the difference of the drain currents over 1 mV is the gm of one side
vsupply vdd 0 dc {vdd}
vcommon cm 0 dc {vdd/2}

xp2 gap2 gbp2 dap2 dbp2 sp2 0 cc_p2
itailp2 vdd sp2 dc 4u
vlap2 dap2 0 dc 0.6
vlbp2 dbp2 0 dc 0.6
vgap2 gap2 cm dc 0.5m
vgbp2 gbp2 cm dc -0.5m

xp3 gap3 gbp3 dap3 dbp3 sp3 0 cc_p3
itailp3 vdd sp3 dc 6u
vlap3 dap3 0 dc 0.6
vlbp3 dbp3 0 dc 0.6
vgap3 gap3 cm dc 0.5m
vgbp3 gbp3 cm dc -0.5m

xp4 gap4 gbp4 dap4 dbp4 sp4 0 cc_p4
itailp4 vdd sp4 dc 8u
vlap4 dap4 0 dc 0.6
vlbp4 dbp4 0 dc 0.6
vgap4 gap4 cm dc 0.5m
vgbp4 gbp4 cm dc -0.5m

xp8 gap8 gbp8 dap8 dbp8 sp8 0 cc_p8
itailp8 vdd sp8 dc 16u
vlap8 dap8 0 dc 0.6
vlbp8 dbp8 0 dc 0.6
vgap8 gap8 cm dc 0.5m
vgbp8 gbp8 cm dc -0.5m

xp16 gap16 gbp16 dap16 dbp16 sp16 0 cc_p16
itailp16 vdd sp16 dc 32u
vlap16 dap16 0 dc 0.6
vlbp16 dbp16 0 dc 0.6
vgap16 gap16 cm dc 0.5m
vgbp16 gbp16 cm dc -0.5m

xp16_r2 gap16_r2 gbp16_r2 dap16_r2 dbp16_r2 sp16_r2 0 cc_p16_r2
itailp16_r2 vdd sp16_r2 dc 32u
vlap16_r2 dap16_r2 0 dc 0.6
vlbp16_r2 dbp16_r2 0 dc 0.6
vgap16_r2 gap16_r2 cm dc 0.5m
vgbp16_r2 gbp16_r2 cm dc -0.5m

xp16_r4 gap16_r4 gbp16_r4 dap16_r4 dbp16_r4 sp16_r4 0 cc_p16_r4
itailp16_r4 vdd sp16_r4 dc 32u
vlap16_r4 dap16_r4 0 dc 0.6
vlbp16_r4 dbp16_r4 0 dc 0.6
vgap16_r4 gap16_r4 cm dc 0.5m
vgbp16_r4 gbp16_r4 cm dc -0.5m

xn2 gan2 gbn2 dan2 dbn2 sn2 0 cc_n2
itailn2 sn2 0 dc 4u
vlan2 vdd dan2 dc 0.6
vlbn2 vdd dbn2 dc 0.6
vgan2 gan2 cm dc 0.5m
vgbn2 gbn2 cm dc -0.5m

xn3 gan3 gbn3 dan3 dbn3 sn3 0 cc_n3
itailn3 sn3 0 dc 6u
vlan3 vdd dan3 dc 0.6
vlbn3 vdd dbn3 dc 0.6
vgan3 gan3 cm dc 0.5m
vgbn3 gbn3 cm dc -0.5m

xn4 gan4 gbn4 dan4 dbn4 sn4 0 cc_n4
itailn4 sn4 0 dc 8u
vlan4 vdd dan4 dc 0.6
vlbn4 vdd dbn4 dc 0.6
vgan4 gan4 cm dc 0.5m
vgbn4 gbn4 cm dc -0.5m

xn8 gan8 gbn8 dan8 dbn8 sn8 0 cc_n8
itailn8 sn8 0 dc 16u
vlan8 vdd dan8 dc 0.6
vlbn8 vdd dbn8 dc 0.6
vgan8 gan8 cm dc 0.5m
vgbn8 gbn8 cm dc -0.5m

xn16 gan16 gbn16 dan16 dbn16 sn16 0 cc_n16
itailn16 sn16 0 dc 32u
vlan16 vdd dan16 dc 0.6
vlbn16 vdd dbn16 dc 0.6
vgan16 gan16 cm dc 0.5m
vgbn16 gbn16 cm dc -0.5m

xn16_r2 gan16_r2 gbn16_r2 dan16_r2 dbn16_r2 sn16_r2 0 cc_n16_r2
itailn16_r2 sn16_r2 0 dc 32u
vlan16_r2 vdd dan16_r2 dc 0.6
vlbn16_r2 vdd dbn16_r2 dc 0.6
vgan16_r2 gan16_r2 cm dc 0.5m
vgbn16_r2 gbn16_r2 cm dc -0.5m

xn16_r4 gan16_r4 gbn16_r4 dan16_r4 dbn16_r4 sn16_r4 0 cc_n16_r4
itailn16_r4 sn16_r4 0 dc 32u
vlan16_r4 vdd dan16_r4 dc 0.6
vlbn16_r4 vdd dbn16_r4 dc 0.6
vgan16_r4 gan16_r4 cm dc 0.5m
vgbn16_r4 gbn16_r4 cm dc -0.5m

.control
set num_threads=1
op
let gm_id_p2 = -(i(vlap2) - i(vlbp2)) / 1e-3 / 2e-6
echo "gm_id_cc_p2 = $&gm_id_p2"
let gm_id_p3 = -(i(vlap3) - i(vlbp3)) / 1e-3 / 3e-6
echo "gm_id_cc_p3 = $&gm_id_p3"
let gm_id_p4 = -(i(vlap4) - i(vlbp4)) / 1e-3 / 4e-6
echo "gm_id_cc_p4 = $&gm_id_p4"
let gm_id_p8 = -(i(vlap8) - i(vlbp8)) / 1e-3 / 8e-6
echo "gm_id_cc_p8 = $&gm_id_p8"
let gm_id_p16 = -(i(vlap16) - i(vlbp16)) / 1e-3 / 16e-6
echo "gm_id_cc_p16 = $&gm_id_p16"
let gm_id_p16_r2 = -(i(vlap16_r2) - i(vlbp16_r2)) / 1e-3 / 16e-6
echo "gm_id_cc_p16_r2 = $&gm_id_p16_r2"
let gm_id_p16_r4 = -(i(vlap16_r4) - i(vlbp16_r4)) / 1e-3 / 16e-6
echo "gm_id_cc_p16_r4 = $&gm_id_p16_r4"
let gm_id_n2 = (i(vlan2) - i(vlbn2)) / 1e-3 / 2e-6
echo "gm_id_cc_n2 = $&gm_id_n2"
let gm_id_n3 = (i(vlan3) - i(vlbn3)) / 1e-3 / 3e-6
echo "gm_id_cc_n3 = $&gm_id_n3"
let gm_id_n4 = (i(vlan4) - i(vlbn4)) / 1e-3 / 4e-6
echo "gm_id_cc_n4 = $&gm_id_n4"
let gm_id_n8 = (i(vlan8) - i(vlbn8)) / 1e-3 / 8e-6
echo "gm_id_cc_n8 = $&gm_id_n8"
let gm_id_n16 = (i(vlan16) - i(vlbn16)) / 1e-3 / 16e-6
echo "gm_id_cc_n16 = $&gm_id_n16"
let gm_id_n16_r2 = (i(vlan16_r2) - i(vlbn16_r2)) / 1e-3 / 16e-6
echo "gm_id_cc_n16_r2 = $&gm_id_n16_r2"
let gm_id_n16_r4 = (i(vlan16_r4) - i(vlbn16_r4)) / 1e-3 / 16e-6
echo "gm_id_cc_n16_r4 = $&gm_id_n16_r4"
.endc

.end
