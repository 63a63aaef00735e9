v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mir_n3: NMOS mirror of ratio 1:3, plain, every unit 8.00u / 10.00u in 4 fingers} -300 -300 0 0 0.3 0.3 {}
T {written by cells/mir_block/mir_cells.py --write from cells/mir_block/sizes.toml, with literal sizes} -300 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VSS}
N 20 -30 20 -50 {lab=IN}
N 20 30 20 50 {lab=VSS}
N -20 0 -40 0 {lab=IN}
N 20 0 40 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN
l=10.00u
w=8.00u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l_MIN_t sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 50 1 0 {name=l_MIN_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_MIN_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 0 0 1 {name=l_MIN_s sig_type=std_logic lab=VSS}
N 220 -30 220 -50 {lab=OUT}
N 220 30 220 50 {lab=VSS}
N 180 0 160 0 {lab=IN}
N 220 0 240 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MOUT[2:0]
l=10.00u
w=8.00u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l_MOUT_t sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 50 1 0 {name=l_MOUT_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_MOUT_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l_MOUT_s sig_type=std_logic lab=VSS}
