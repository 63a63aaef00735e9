mirror block: output over input current against the drawn ratio, and output resistance
* written by benches/mirror/decks.py --write; every output held 1.65 V from its source rail

vsupply vdd 0 dc {vdd}
* NMOS outputs 1.65 V above VSS, PMOS outputs 1.65 V below VDD
vhold hold_n 0 dc {1.65 + 0}
ehold vdd hold_p hold_n 0 1

* mir_n1, NMOS mirror of ratio 1:1, plain
iin_mir_n1 vdd in_mir_n1 dc 30u
vout_mir_n1 out_mir_n1 hold_n dc 0 ac 1
xmir_n1 in_mir_n1 out_mir_n1 0 mir_n1

* mir_n2, NMOS mirror of ratio 1:2, plain
iin_mir_n2 vdd in_mir_n2 dc 30u
vout_mir_n2 out_mir_n2 hold_n dc 0 ac 1
xmir_n2 in_mir_n2 out_mir_n2 0 mir_n2

* mir_n3, NMOS mirror of ratio 1:3, plain
iin_mir_n3 vdd in_mir_n3 dc 30u
vout_mir_n3 out_mir_n3 hold_n dc 0 ac 1
xmir_n3 in_mir_n3 out_mir_n3 0 mir_n3

* mir_n4, NMOS mirror of ratio 1:4, plain
iin_mir_n4 vdd in_mir_n4 dc 30u
vout_mir_n4 out_mir_n4 hold_n dc 0 ac 1
xmir_n4 in_mir_n4 out_mir_n4 0 mir_n4

* mir_n5, NMOS mirror of ratio 1:5, plain
iin_mir_n5 vdd in_mir_n5 dc 30u
vout_mir_n5 out_mir_n5 hold_n dc 0 ac 1
xmir_n5 in_mir_n5 out_mir_n5 0 mir_n5

* mir_n6, NMOS mirror of ratio 1:6, plain
iin_mir_n6 vdd in_mir_n6 dc 30u
vout_mir_n6 out_mir_n6 hold_n dc 0 ac 1
xmir_n6 in_mir_n6 out_mir_n6 0 mir_n6

* mir_n7, NMOS mirror of ratio 1:7, plain
iin_mir_n7 vdd in_mir_n7 dc 30u
vout_mir_n7 out_mir_n7 hold_n dc 0 ac 1
xmir_n7 in_mir_n7 out_mir_n7 0 mir_n7

* mir_p1, PMOS mirror of ratio 1:1, plain
iin_mir_p1 in_mir_p1 0 dc 20u
vout_mir_p1 hold_p out_mir_p1 dc 0 ac 1
xmir_p1 in_mir_p1 out_mir_p1 vdd 0 mir_p1

* mir_p2, PMOS mirror of ratio 1:2, plain
iin_mir_p2 in_mir_p2 0 dc 20u
vout_mir_p2 hold_p out_mir_p2 dc 0 ac 1
xmir_p2 in_mir_p2 out_mir_p2 vdd 0 mir_p2

* mir_p3, PMOS mirror of ratio 1:3, plain
iin_mir_p3 in_mir_p3 0 dc 20u
vout_mir_p3 hold_p out_mir_p3 dc 0 ac 1
xmir_p3 in_mir_p3 out_mir_p3 vdd 0 mir_p3

* mir_p4, PMOS mirror of ratio 1:4, plain
iin_mir_p4 in_mir_p4 0 dc 20u
vout_mir_p4 hold_p out_mir_p4 dc 0 ac 1
xmir_p4 in_mir_p4 out_mir_p4 vdd 0 mir_p4

* mir_p5, PMOS mirror of ratio 1:5, plain
iin_mir_p5 in_mir_p5 0 dc 20u
vout_mir_p5 hold_p out_mir_p5 dc 0 ac 1
xmir_p5 in_mir_p5 out_mir_p5 vdd 0 mir_p5

* mir_p6, PMOS mirror of ratio 1:6, plain
iin_mir_p6 in_mir_p6 0 dc 20u
vout_mir_p6 hold_p out_mir_p6 dc 0 ac 1
xmir_p6 in_mir_p6 out_mir_p6 vdd 0 mir_p6

* mir_p7, PMOS mirror of ratio 1:7, plain
iin_mir_p7 in_mir_p7 0 dc 20u
vout_mir_p7 hold_p out_mir_p7 dc 0 ac 1
xmir_p7 in_mir_p7 out_mir_p7 vdd 0 mir_p7

* mir_n1c, NMOS mirror of ratio 1:1, cascoded
iin_mir_n1c vdd in_mir_n1c dc 30u
vout_mir_n1c out_mir_n1c hold_n dc 0 ac 1
ibias_mir_n1c vdd vc_mir_n1c dc 30u
xmir_n1c in_mir_n1c out_mir_n1c vc_mir_n1c din_mir_n1c dout_mir_n1c 0 mir_n1c

* mir_n4c, NMOS mirror of ratio 1:4, cascoded
iin_mir_n4c vdd in_mir_n4c dc 30u
vout_mir_n4c out_mir_n4c hold_n dc 0 ac 1
ibias_mir_n4c vdd vc_mir_n4c dc 30u
xmir_n4c in_mir_n4c out_mir_n4c vc_mir_n4c din_mir_n4c dout_mir_n4c 0 mir_n4c

* mir_n7c, NMOS mirror of ratio 1:7, cascoded
iin_mir_n7c vdd in_mir_n7c dc 30u
vout_mir_n7c out_mir_n7c hold_n dc 0 ac 1
ibias_mir_n7c vdd vc_mir_n7c dc 30u
xmir_n7c in_mir_n7c out_mir_n7c vc_mir_n7c din_mir_n7c dout_mir_n7c 0 mir_n7c

* mir_p1c, PMOS mirror of ratio 1:1, cascoded
iin_mir_p1c in_mir_p1c 0 dc 20u
vout_mir_p1c hold_p out_mir_p1c dc 0 ac 1
ibias_mir_p1c vc_mir_p1c 0 dc 20u
xmir_p1c in_mir_p1c out_mir_p1c vc_mir_p1c din_mir_p1c dout_mir_p1c vdd 0 mir_p1c

* mir_p4c, PMOS mirror of ratio 1:4, cascoded
iin_mir_p4c in_mir_p4c 0 dc 20u
vout_mir_p4c hold_p out_mir_p4c dc 0 ac 1
ibias_mir_p4c vc_mir_p4c 0 dc 20u
xmir_p4c in_mir_p4c out_mir_p4c vc_mir_p4c din_mir_p4c dout_mir_p4c vdd 0 mir_p4c

* mir_p7c, PMOS mirror of ratio 1:7, cascoded
iin_mir_p7c in_mir_p7c 0 dc 20u
vout_mir_p7c hold_p out_mir_p7c dc 0 ac 1
ibias_mir_p7c vc_mir_p7c 0 dc 20u
xmir_p7c in_mir_p7c out_mir_p7c vc_mir_p7c din_mir_p7c dout_mir_p7c vdd 0 mir_p7c

* starting guesses, from the rail of each mirror's source
.nodeset
+ v(in_mir_n1)=1.5
+ v(in_mir_n2)=1.5
+ v(in_mir_n3)=1.5
+ v(in_mir_n4)=1.5
+ v(in_mir_n5)=1.5
+ v(in_mir_n6)=1.5
+ v(in_mir_n7)=1.5
+ v(in_mir_p1)={vdd - 1.5}
+ v(in_mir_p2)={vdd - 1.5}
+ v(in_mir_p3)={vdd - 1.5}
+ v(in_mir_p4)={vdd - 1.5}
+ v(in_mir_p5)={vdd - 1.5}
+ v(in_mir_p6)={vdd - 1.5}
+ v(in_mir_p7)={vdd - 1.5}
+ v(in_mir_n1c)=1.5
+ v(vc_mir_n1c)=2
+ v(din_mir_n1c)=0.85
+ v(dout_mir_n1c)=0.85
+ v(in_mir_n4c)=1.5
+ v(vc_mir_n4c)=2
+ v(din_mir_n4c)=0.85
+ v(dout_mir_n4c)=0.85
+ v(in_mir_n7c)=1.5
+ v(vc_mir_n7c)=2
+ v(din_mir_n7c)=0.85
+ v(dout_mir_n7c)=0.85
+ v(in_mir_p1c)={vdd - 1.5}
+ v(vc_mir_p1c)={vdd - 2.15}
+ v(din_mir_p1c)={vdd - 0.85}
+ v(dout_mir_p1c)={vdd - 0.85}
+ v(in_mir_p4c)={vdd - 1.5}
+ v(vc_mir_p4c)={vdd - 2.15}
+ v(din_mir_p4c)={vdd - 0.85}
+ v(dout_mir_p4c)={vdd - 0.85}
+ v(in_mir_p7c)={vdd - 1.5}
+ v(vc_mir_p7c)={vdd - 2.15}
+ v(din_mir_p7c)={vdd - 0.85}
+ v(dout_mir_p7c)={vdd - 0.85}

.control
set num_threads=1
op
let error_mir_n1 = 100 * (-i(vout_mir_n1) / 3e-05 - 1)
let error_mir_n2 = 100 * (-i(vout_mir_n2) / 6e-05 - 1)
let error_mir_n3 = 100 * (-i(vout_mir_n3) / 9e-05 - 1)
let error_mir_n4 = 100 * (-i(vout_mir_n4) / 0.00012 - 1)
let error_mir_n5 = 100 * (-i(vout_mir_n5) / 0.00015 - 1)
let error_mir_n6 = 100 * (-i(vout_mir_n6) / 0.00018 - 1)
let error_mir_n7 = 100 * (-i(vout_mir_n7) / 0.00021 - 1)
let error_mir_p1 = 100 * (-i(vout_mir_p1) / 2e-05 - 1)
let error_mir_p2 = 100 * (-i(vout_mir_p2) / 4e-05 - 1)
let error_mir_p3 = 100 * (-i(vout_mir_p3) / 6e-05 - 1)
let error_mir_p4 = 100 * (-i(vout_mir_p4) / 8e-05 - 1)
let error_mir_p5 = 100 * (-i(vout_mir_p5) / 0.0001 - 1)
let error_mir_p6 = 100 * (-i(vout_mir_p6) / 0.00012 - 1)
let error_mir_p7 = 100 * (-i(vout_mir_p7) / 0.00014 - 1)
let error_mir_n1c = 100 * (-i(vout_mir_n1c) / 3e-05 - 1)
let error_mir_n4c = 100 * (-i(vout_mir_n4c) / 0.00012 - 1)
let error_mir_n7c = 100 * (-i(vout_mir_n7c) / 0.00021 - 1)
let error_mir_p1c = 100 * (-i(vout_mir_p1c) / 2e-05 - 1)
let error_mir_p4c = 100 * (-i(vout_mir_p4c) / 8e-05 - 1)
let error_mir_p7c = 100 * (-i(vout_mir_p7c) / 0.00014 - 1)
let worst = 0
if abs(error_mir_n1) > abs(worst)
  let worst = error_mir_n1
end
if abs(error_mir_n2) > abs(worst)
  let worst = error_mir_n2
end
if abs(error_mir_n3) > abs(worst)
  let worst = error_mir_n3
end
if abs(error_mir_n4) > abs(worst)
  let worst = error_mir_n4
end
if abs(error_mir_n5) > abs(worst)
  let worst = error_mir_n5
end
if abs(error_mir_n6) > abs(worst)
  let worst = error_mir_n6
end
if abs(error_mir_n7) > abs(worst)
  let worst = error_mir_n7
end
if abs(error_mir_p1) > abs(worst)
  let worst = error_mir_p1
end
if abs(error_mir_p2) > abs(worst)
  let worst = error_mir_p2
end
if abs(error_mir_p3) > abs(worst)
  let worst = error_mir_p3
end
if abs(error_mir_p4) > abs(worst)
  let worst = error_mir_p4
end
if abs(error_mir_p5) > abs(worst)
  let worst = error_mir_p5
end
if abs(error_mir_p6) > abs(worst)
  let worst = error_mir_p6
end
if abs(error_mir_p7) > abs(worst)
  let worst = error_mir_p7
end
if abs(error_mir_n1c) > abs(worst)
  let worst = error_mir_n1c
end
if abs(error_mir_n4c) > abs(worst)
  let worst = error_mir_n4c
end
if abs(error_mir_n7c) > abs(worst)
  let worst = error_mir_n7c
end
if abs(error_mir_p1c) > abs(worst)
  let worst = error_mir_p1c
end
if abs(error_mir_p4c) > abs(worst)
  let worst = error_mir_p4c
end
if abs(error_mir_p7c) > abs(worst)
  let worst = error_mir_p7c
end
echo "ratio_error_pct = $&worst"
echo "ratio_error_mir_n1_pct = $&error_mir_n1"
echo "ratio_error_mir_n2_pct = $&error_mir_n2"
echo "ratio_error_mir_n3_pct = $&error_mir_n3"
echo "ratio_error_mir_n4_pct = $&error_mir_n4"
echo "ratio_error_mir_n5_pct = $&error_mir_n5"
echo "ratio_error_mir_n6_pct = $&error_mir_n6"
echo "ratio_error_mir_n7_pct = $&error_mir_n7"
echo "ratio_error_mir_p1_pct = $&error_mir_p1"
echo "ratio_error_mir_p2_pct = $&error_mir_p2"
echo "ratio_error_mir_p3_pct = $&error_mir_p3"
echo "ratio_error_mir_p4_pct = $&error_mir_p4"
echo "ratio_error_mir_p5_pct = $&error_mir_p5"
echo "ratio_error_mir_p6_pct = $&error_mir_p6"
echo "ratio_error_mir_p7_pct = $&error_mir_p7"
echo "ratio_error_mir_n1c_pct = $&error_mir_n1c"
echo "ratio_error_mir_n4c_pct = $&error_mir_n4c"
echo "ratio_error_mir_n7c_pct = $&error_mir_n7c"
echo "ratio_error_mir_p1c_pct = $&error_mir_p1c"
echo "ratio_error_mir_p4c_pct = $&error_mir_p4c"
echo "ratio_error_mir_p7c_pct = $&error_mir_p7c"
let vds_mir_n1c = v(din_mir_n1c)
echo "vds_mir_n1c_v = $&vds_mir_n1c"
let vds_mir_n4c = v(din_mir_n4c)
echo "vds_mir_n4c_v = $&vds_mir_n4c"
let vds_mir_n7c = v(din_mir_n7c)
echo "vds_mir_n7c_v = $&vds_mir_n7c"
let vds_mir_p1c = v(vdd) - v(din_mir_p1c)
echo "vds_mir_p1c_v = $&vds_mir_p1c"
let vds_mir_p4c = v(vdd) - v(din_mir_p4c)
echo "vds_mir_p4c_v = $&vds_mir_p4c"
let vds_mir_p7c = v(vdd) - v(din_mir_p7c)
echo "vds_mir_p7c_v = $&vds_mir_p7c"

* every output excited at once: each is held by its own source, and no output reaches another
ac lin 1 1 1
let rout_mir_n1 = 1e-6 / abs(real(i(vout_mir_n1)))
let rout_mir_n2 = 1e-6 / abs(real(i(vout_mir_n2)))
let rout_mir_n3 = 1e-6 / abs(real(i(vout_mir_n3)))
let rout_mir_n4 = 1e-6 / abs(real(i(vout_mir_n4)))
let rout_mir_n5 = 1e-6 / abs(real(i(vout_mir_n5)))
let rout_mir_n6 = 1e-6 / abs(real(i(vout_mir_n6)))
let rout_mir_n7 = 1e-6 / abs(real(i(vout_mir_n7)))
let rout_mir_p1 = 1e-6 / abs(real(i(vout_mir_p1)))
let rout_mir_p2 = 1e-6 / abs(real(i(vout_mir_p2)))
let rout_mir_p3 = 1e-6 / abs(real(i(vout_mir_p3)))
let rout_mir_p4 = 1e-6 / abs(real(i(vout_mir_p4)))
let rout_mir_p5 = 1e-6 / abs(real(i(vout_mir_p5)))
let rout_mir_p6 = 1e-6 / abs(real(i(vout_mir_p6)))
let rout_mir_p7 = 1e-6 / abs(real(i(vout_mir_p7)))
let rout_mir_n1c = 1e-6 / abs(real(i(vout_mir_n1c)))
let rout_mir_n4c = 1e-6 / abs(real(i(vout_mir_n4c)))
let rout_mir_n7c = 1e-6 / abs(real(i(vout_mir_n7c)))
let rout_mir_p1c = 1e-6 / abs(real(i(vout_mir_p1c)))
let rout_mir_p4c = 1e-6 / abs(real(i(vout_mir_p4c)))
let rout_mir_p7c = 1e-6 / abs(real(i(vout_mir_p7c)))
echo "rout_mir_n1_mohm = $&rout_mir_n1"
echo "rout_mir_n2_mohm = $&rout_mir_n2"
echo "rout_mir_n3_mohm = $&rout_mir_n3"
echo "rout_mir_n4_mohm = $&rout_mir_n4"
echo "rout_mir_n5_mohm = $&rout_mir_n5"
echo "rout_mir_n6_mohm = $&rout_mir_n6"
echo "rout_mir_n7_mohm = $&rout_mir_n7"
echo "rout_mir_p1_mohm = $&rout_mir_p1"
echo "rout_mir_p2_mohm = $&rout_mir_p2"
echo "rout_mir_p3_mohm = $&rout_mir_p3"
echo "rout_mir_p4_mohm = $&rout_mir_p4"
echo "rout_mir_p5_mohm = $&rout_mir_p5"
echo "rout_mir_p6_mohm = $&rout_mir_p6"
echo "rout_mir_p7_mohm = $&rout_mir_p7"
echo "rout_mir_n1c_mohm = $&rout_mir_n1c"
echo "rout_mir_n4c_mohm = $&rout_mir_n4c"
echo "rout_mir_n7c_mohm = $&rout_mir_n7c"
echo "rout_mir_p1c_mohm = $&rout_mir_p1c"
echo "rout_mir_p4c_mohm = $&rout_mir_p4c"
echo "rout_mir_p7c_mohm = $&rout_mir_p7c"
.endc

.end
