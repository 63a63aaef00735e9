mirror block: least output voltage that keeps each output current within 1 % of its held value
* written by benches/mirror/decks.py --write; every output swept from 0 to 1.65 V from its source rail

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
dc vhold 0 1.65 0.02
let current_mir_n1 = -i(vout_mir_n1)
let held_mir_n1 = current_mir_n1[length(current_mir_n1) - 1]
meas dc compliance_mir_n1_v when current_mir_n1=0.99*held_mir_n1 cross=last
let current_mir_n2 = -i(vout_mir_n2)
let held_mir_n2 = current_mir_n2[length(current_mir_n2) - 1]
meas dc compliance_mir_n2_v when current_mir_n2=0.99*held_mir_n2 cross=last
let current_mir_n3 = -i(vout_mir_n3)
let held_mir_n3 = current_mir_n3[length(current_mir_n3) - 1]
meas dc compliance_mir_n3_v when current_mir_n3=0.99*held_mir_n3 cross=last
let current_mir_n4 = -i(vout_mir_n4)
let held_mir_n4 = current_mir_n4[length(current_mir_n4) - 1]
meas dc compliance_mir_n4_v when current_mir_n4=0.99*held_mir_n4 cross=last
let current_mir_n5 = -i(vout_mir_n5)
let held_mir_n5 = current_mir_n5[length(current_mir_n5) - 1]
meas dc compliance_mir_n5_v when current_mir_n5=0.99*held_mir_n5 cross=last
let current_mir_n6 = -i(vout_mir_n6)
let held_mir_n6 = current_mir_n6[length(current_mir_n6) - 1]
meas dc compliance_mir_n6_v when current_mir_n6=0.99*held_mir_n6 cross=last
let current_mir_n7 = -i(vout_mir_n7)
let held_mir_n7 = current_mir_n7[length(current_mir_n7) - 1]
meas dc compliance_mir_n7_v when current_mir_n7=0.99*held_mir_n7 cross=last
let current_mir_p1 = -i(vout_mir_p1)
let held_mir_p1 = current_mir_p1[length(current_mir_p1) - 1]
meas dc compliance_mir_p1_v when current_mir_p1=0.99*held_mir_p1 cross=last
let current_mir_p2 = -i(vout_mir_p2)
let held_mir_p2 = current_mir_p2[length(current_mir_p2) - 1]
meas dc compliance_mir_p2_v when current_mir_p2=0.99*held_mir_p2 cross=last
let current_mir_p3 = -i(vout_mir_p3)
let held_mir_p3 = current_mir_p3[length(current_mir_p3) - 1]
meas dc compliance_mir_p3_v when current_mir_p3=0.99*held_mir_p3 cross=last
let current_mir_p4 = -i(vout_mir_p4)
let held_mir_p4 = current_mir_p4[length(current_mir_p4) - 1]
meas dc compliance_mir_p4_v when current_mir_p4=0.99*held_mir_p4 cross=last
let current_mir_p5 = -i(vout_mir_p5)
let held_mir_p5 = current_mir_p5[length(current_mir_p5) - 1]
meas dc compliance_mir_p5_v when current_mir_p5=0.99*held_mir_p5 cross=last
let current_mir_p6 = -i(vout_mir_p6)
let held_mir_p6 = current_mir_p6[length(current_mir_p6) - 1]
meas dc compliance_mir_p6_v when current_mir_p6=0.99*held_mir_p6 cross=last
let current_mir_p7 = -i(vout_mir_p7)
let held_mir_p7 = current_mir_p7[length(current_mir_p7) - 1]
meas dc compliance_mir_p7_v when current_mir_p7=0.99*held_mir_p7 cross=last
let current_mir_n1c = -i(vout_mir_n1c)
let held_mir_n1c = current_mir_n1c[length(current_mir_n1c) - 1]
meas dc compliance_mir_n1c_v when current_mir_n1c=0.99*held_mir_n1c cross=last
let current_mir_n4c = -i(vout_mir_n4c)
let held_mir_n4c = current_mir_n4c[length(current_mir_n4c) - 1]
meas dc compliance_mir_n4c_v when current_mir_n4c=0.99*held_mir_n4c cross=last
let current_mir_n7c = -i(vout_mir_n7c)
let held_mir_n7c = current_mir_n7c[length(current_mir_n7c) - 1]
meas dc compliance_mir_n7c_v when current_mir_n7c=0.99*held_mir_n7c cross=last
let current_mir_p1c = -i(vout_mir_p1c)
let held_mir_p1c = current_mir_p1c[length(current_mir_p1c) - 1]
meas dc compliance_mir_p1c_v when current_mir_p1c=0.99*held_mir_p1c cross=last
let current_mir_p4c = -i(vout_mir_p4c)
let held_mir_p4c = current_mir_p4c[length(current_mir_p4c) - 1]
meas dc compliance_mir_p4c_v when current_mir_p4c=0.99*held_mir_p4c cross=last
let current_mir_p7c = -i(vout_mir_p7c)
let held_mir_p7c = current_mir_p7c[length(current_mir_p7c) - 1]
meas dc compliance_mir_p7c_v when current_mir_p7c=0.99*held_mir_p7c cross=last
let plain = 0
if compliance_mir_n1_v > plain
  let plain = compliance_mir_n1_v
end
if compliance_mir_n2_v > plain
  let plain = compliance_mir_n2_v
end
if compliance_mir_n3_v > plain
  let plain = compliance_mir_n3_v
end
if compliance_mir_n4_v > plain
  let plain = compliance_mir_n4_v
end
if compliance_mir_n5_v > plain
  let plain = compliance_mir_n5_v
end
if compliance_mir_n6_v > plain
  let plain = compliance_mir_n6_v
end
if compliance_mir_n7_v > plain
  let plain = compliance_mir_n7_v
end
if compliance_mir_p1_v > plain
  let plain = compliance_mir_p1_v
end
if compliance_mir_p2_v > plain
  let plain = compliance_mir_p2_v
end
if compliance_mir_p3_v > plain
  let plain = compliance_mir_p3_v
end
if compliance_mir_p4_v > plain
  let plain = compliance_mir_p4_v
end
if compliance_mir_p5_v > plain
  let plain = compliance_mir_p5_v
end
if compliance_mir_p6_v > plain
  let plain = compliance_mir_p6_v
end
if compliance_mir_p7_v > plain
  let plain = compliance_mir_p7_v
end
let cascoded = 0
if compliance_mir_n1c_v > cascoded
  let cascoded = compliance_mir_n1c_v
end
if compliance_mir_n4c_v > cascoded
  let cascoded = compliance_mir_n4c_v
end
if compliance_mir_n7c_v > cascoded
  let cascoded = compliance_mir_n7c_v
end
if compliance_mir_p1c_v > cascoded
  let cascoded = compliance_mir_p1c_v
end
if compliance_mir_p4c_v > cascoded
  let cascoded = compliance_mir_p4c_v
end
if compliance_mir_p7c_v > cascoded
  let cascoded = compliance_mir_p7c_v
end

echo "plain_v = $&plain"
echo "cascoded_v = $&cascoded"
.endc

.end
