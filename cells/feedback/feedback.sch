v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -130 -100 -150 {lab=OUT,R1N[37:0]}
N -100 -70 -100 -50 {lab=R1N[37:0],FB}
N 100 -130 100 -150 {lab=FB}
N 100 -70 100 -50 {lab=R2N[1:0]}
N 100 70 100 50 {lab=R2N[1:0]}
N 100 130 100 150 {lab=VREF}
T {R1 and R2 are drawn from one rppd unit, so the head resistance cancels in the ratio} -400 -320 0 0 0.3 0.3 {}
T {the unit counts are literal: change them together with r1_units and r2_units in sizes.toml} -400 -290 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -240 0 0 {name=p1 lab=OUT}
C {devices/opin.sym} -360 -240 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R1[38:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -150 3 0 {name=l1 sig_type=std_logic lab=OUT,R1N[37:0]}
C {devices/lab_pin.sym} -100 -50 1 0 {name=l2 sig_type=std_logic lab=R1N[37:0],FB}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2A[1:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -150 3 0 {name=l3 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 100 -50 1 0 {name=l4 sig_type=std_logic lab=R2N[1:0]}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R2B[1:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 3 0 {name=l5 sig_type=std_logic lab=R2N[1:0]}
C {devices/lab_pin.sym} 100 150 1 0 {name=l6 sig_type=std_logic lab=VREF}
