common-centroid pairs: input offset of each pair as a differential pair with ideal loads

* every pair runs 1 uA a finger from an ideal tail, its drains held at one voltage, so the
* difference of the drain currents is the pair's own; a loop of gain 1e8 V/A moves the
* differential input until both drains carry the same current, and that input is the offset
vsupply vdd 0 dc {vdd}
vcommon cm 0 dc {vdd/2}

* cc_p2, 2 fingers a side
xp2 gap2 gbp2 dap2 dbp2 sp2 0 cc_p2
itailp2 vdd sp2 dc 4u
vlap2 dap2 0 dc 0.6
vlbp2 dbp2 0 dc 0.6
bloopp2 xp2_in 0 v = 1e8 * (i(vlap2) - i(vlbp2))
eap2 gap2 cm xp2_in 0 0.5
ebp2 gbp2 cm xp2_in 0 -0.5

* cc_p3, 3 fingers a side
xp3 gap3 gbp3 dap3 dbp3 sp3 0 cc_p3
itailp3 vdd sp3 dc 6u
vlap3 dap3 0 dc 0.6
vlbp3 dbp3 0 dc 0.6
bloopp3 xp3_in 0 v = 1e8 * (i(vlap3) - i(vlbp3))
eap3 gap3 cm xp3_in 0 0.5
ebp3 gbp3 cm xp3_in 0 -0.5

* cc_p4, 4 fingers a side
xp4 gap4 gbp4 dap4 dbp4 sp4 0 cc_p4
itailp4 vdd sp4 dc 8u
vlap4 dap4 0 dc 0.6
vlbp4 dbp4 0 dc 0.6
bloopp4 xp4_in 0 v = 1e8 * (i(vlap4) - i(vlbp4))
eap4 gap4 cm xp4_in 0 0.5
ebp4 gbp4 cm xp4_in 0 -0.5

* cc_p8, 8 fingers a side
xp8 gap8 gbp8 dap8 dbp8 sp8 0 cc_p8
itailp8 vdd sp8 dc 16u
vlap8 dap8 0 dc 0.6
vlbp8 dbp8 0 dc 0.6
bloopp8 xp8_in 0 v = 1e8 * (i(vlap8) - i(vlbp8))
eap8 gap8 cm xp8_in 0 0.5
ebp8 gbp8 cm xp8_in 0 -0.5

* cc_p16, 16 fingers a side
xp16 gap16 gbp16 dap16 dbp16 sp16 0 cc_p16
itailp16 vdd sp16 dc 32u
vlap16 dap16 0 dc 0.6
vlbp16 dbp16 0 dc 0.6
bloopp16 xp16_in 0 v = 1e8 * (i(vlap16) - i(vlbp16))
eap16 gap16 cm xp16_in 0 0.5
ebp16 gbp16 cm xp16_in 0 -0.5

* cc_p16_r2, 16 fingers a side
xp16_r2 gap16_r2 gbp16_r2 dap16_r2 dbp16_r2 sp16_r2 0 cc_p16_r2
itailp16_r2 vdd sp16_r2 dc 32u
vlap16_r2 dap16_r2 0 dc 0.6
vlbp16_r2 dbp16_r2 0 dc 0.6
bloopp16_r2 xp16_r2_in 0 v = 1e8 * (i(vlap16_r2) - i(vlbp16_r2))
eap16_r2 gap16_r2 cm xp16_r2_in 0 0.5
ebp16_r2 gbp16_r2 cm xp16_r2_in 0 -0.5

* cc_p16_r4, 16 fingers a side
xp16_r4 gap16_r4 gbp16_r4 dap16_r4 dbp16_r4 sp16_r4 0 cc_p16_r4
itailp16_r4 vdd sp16_r4 dc 32u
vlap16_r4 dap16_r4 0 dc 0.6
vlbp16_r4 dbp16_r4 0 dc 0.6
bloopp16_r4 xp16_r4_in 0 v = 1e8 * (i(vlap16_r4) - i(vlbp16_r4))
eap16_r4 gap16_r4 cm xp16_r4_in 0 0.5
ebp16_r4 gbp16_r4 cm xp16_r4_in 0 -0.5

* cc_n2, 2 fingers a side
xn2 gan2 gbn2 dan2 dbn2 sn2 0 cc_n2
itailn2 sn2 0 dc 4u
vlan2 vdd dan2 dc 0.6
vlbn2 vdd dbn2 dc 0.6
bloopn2 xn2_in 0 v = 1e8 * (i(vlbn2) - i(vlan2))
ean2 gan2 cm xn2_in 0 0.5
ebn2 gbn2 cm xn2_in 0 -0.5

* cc_n3, 3 fingers a side
xn3 gan3 gbn3 dan3 dbn3 sn3 0 cc_n3
itailn3 sn3 0 dc 6u
vlan3 vdd dan3 dc 0.6
vlbn3 vdd dbn3 dc 0.6
bloopn3 xn3_in 0 v = 1e8 * (i(vlbn3) - i(vlan3))
ean3 gan3 cm xn3_in 0 0.5
ebn3 gbn3 cm xn3_in 0 -0.5

* cc_n4, 4 fingers a side
xn4 gan4 gbn4 dan4 dbn4 sn4 0 cc_n4
itailn4 sn4 0 dc 8u
vlan4 vdd dan4 dc 0.6
vlbn4 vdd dbn4 dc 0.6
bloopn4 xn4_in 0 v = 1e8 * (i(vlbn4) - i(vlan4))
ean4 gan4 cm xn4_in 0 0.5
ebn4 gbn4 cm xn4_in 0 -0.5

* cc_n8, 8 fingers a side
xn8 gan8 gbn8 dan8 dbn8 sn8 0 cc_n8
itailn8 sn8 0 dc 16u
vlan8 vdd dan8 dc 0.6
vlbn8 vdd dbn8 dc 0.6
bloopn8 xn8_in 0 v = 1e8 * (i(vlbn8) - i(vlan8))
ean8 gan8 cm xn8_in 0 0.5
ebn8 gbn8 cm xn8_in 0 -0.5

* cc_n16, 16 fingers a side
xn16 gan16 gbn16 dan16 dbn16 sn16 0 cc_n16
itailn16 sn16 0 dc 32u
vlan16 vdd dan16 dc 0.6
vlbn16 vdd dbn16 dc 0.6
bloopn16 xn16_in 0 v = 1e8 * (i(vlbn16) - i(vlan16))
ean16 gan16 cm xn16_in 0 0.5
ebn16 gbn16 cm xn16_in 0 -0.5

* cc_n16_r2, 16 fingers a side
xn16_r2 gan16_r2 gbn16_r2 dan16_r2 dbn16_r2 sn16_r2 0 cc_n16_r2
itailn16_r2 sn16_r2 0 dc 32u
vlan16_r2 vdd dan16_r2 dc 0.6
vlbn16_r2 vdd dbn16_r2 dc 0.6
bloopn16_r2 xn16_r2_in 0 v = 1e8 * (i(vlbn16_r2) - i(vlan16_r2))
ean16_r2 gan16_r2 cm xn16_r2_in 0 0.5
ebn16_r2 gbn16_r2 cm xn16_r2_in 0 -0.5

* cc_n16_r4, 16 fingers a side
xn16_r4 gan16_r4 gbn16_r4 dan16_r4 dbn16_r4 sn16_r4 0 cc_n16_r4
itailn16_r4 sn16_r4 0 dc 32u
vlan16_r4 vdd dan16_r4 dc 0.6
vlbn16_r4 vdd dbn16_r4 dc 0.6
bloopn16_r4 xn16_r4_in 0 v = 1e8 * (i(vlbn16_r4) - i(vlan16_r4))
ean16_r4 gan16_r4 cm xn16_r4_in 0 0.5
ebn16_r4 gbn16_r4 cm xn16_r4_in 0 -0.5

.control
set num_threads=1
op
let vos_p2 = 1000 * v(xp2_in)
echo "vos_cc_p2_mv = $&vos_p2"
let vos_p3 = 1000 * v(xp3_in)
echo "vos_cc_p3_mv = $&vos_p3"
let vos_p4 = 1000 * v(xp4_in)
echo "vos_cc_p4_mv = $&vos_p4"
let vos_p8 = 1000 * v(xp8_in)
echo "vos_cc_p8_mv = $&vos_p8"
let vos_p16 = 1000 * v(xp16_in)
echo "vos_cc_p16_mv = $&vos_p16"
let vos_p16_r2 = 1000 * v(xp16_r2_in)
echo "vos_cc_p16_r2_mv = $&vos_p16_r2"
let vos_p16_r4 = 1000 * v(xp16_r4_in)
echo "vos_cc_p16_r4_mv = $&vos_p16_r4"
let vos_n2 = 1000 * v(xn2_in)
echo "vos_cc_n2_mv = $&vos_n2"
let vos_n3 = 1000 * v(xn3_in)
echo "vos_cc_n3_mv = $&vos_n3"
let vos_n4 = 1000 * v(xn4_in)
echo "vos_cc_n4_mv = $&vos_n4"
let vos_n8 = 1000 * v(xn8_in)
echo "vos_cc_n8_mv = $&vos_n8"
let vos_n16 = 1000 * v(xn16_in)
echo "vos_cc_n16_mv = $&vos_n16"
let vos_n16_r2 = 1000 * v(xn16_r2_in)
echo "vos_cc_n16_r2_mv = $&vos_n16_r2"
let vos_n16_r4 = 1000 * v(xn16_r4_in)
echo "vos_cc_n16_r4_mv = $&vos_n16_r4"
.endc

.end
