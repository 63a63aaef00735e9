v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -130 -100 -150 {lab=A,R1N[21:0]}
N -100 -70 -100 -50 {lab=R1N[21:0],M}
N 100 -130 100 -150 {lab=M}
N 100 -70 100 -50 {lab=R2N[1:0]}
N 100 70 100 50 {lab=R2N[1:0]}
N 100 130 100 150 {lab=B}
T {R1 (23 units from A to M) and R2 (two strings of two units from M to B) are drawn from one rppd unit of one square} -400 -350 0 0 0.3 0.3 {}
T {the head resistance cancels in R1/R2 at every corner} -400 -320 0 0 0.3 0.3 {}
T {w and l are literal: l is the length that layout.py solves for unit_ohm of sizes.toml, and the counts follow r1_units} -400 -290 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=M}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R1[22:0]
w=4.0u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -150 3 0 {name=l1 sig_type=std_logic lab=A,R1N[21:0]}
C {devices/lab_pin.sym} -100 -50 1 0 {name=l2 sig_type=std_logic lab=R1N[21:0],M}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2A[1:0]
w=4.0u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -150 3 0 {name=l3 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 100 -50 1 0 {name=l4 sig_type=std_logic lab=R2N[1:0]}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R2B[1:0]
w=4.0u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 3 0 {name=l5 sig_type=std_logic lab=R2N[1:0]}
C {devices/lab_pin.sym} 100 150 1 0 {name=l6 sig_type=std_logic lab=B}
