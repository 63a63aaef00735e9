v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPF sits in its own n-well, tied to its source OUT, inside the VSS substrate ring} -400 -200 0 0 0.3 0.3 {}
N 20 -50 20 -70 {lab=OUT}
N 20 10 20 30 {lab=VSS}
N -20 -20 -40 -20 {lab=O2}
N 20 -20 40 -20 {lab=OUT}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=O2}
C {devices/opin.sym} -360 -120 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -240 -120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=MPF
l="tcleval([size_of follower length_um]u)"
w="tcleval([size_of follower width_um]u)"
ng="tcleval([size_of follower fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 1 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -70 3 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l3 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 40 -20 0 1 {name=l4 sig_type=std_logic lab=OUT}
