v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -50 {lab=A}
N 0 30 0 50 {lab=B}
T {one rppd body of one square (260 ohm) from A to B} -300 -220 0 0 0.3 0.3 {}
T {w and l are literal: l is the length that layout.py solves for unit_ohm of sizes.toml at this width} -300 -190 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -140 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=1.0u
l=0.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -50 3 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 50 1 0 {name=l2 sig_type=std_logic lab=B}
