v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mir_p1: PMOS mirror of ratio 1:1, plain, every unit 8.00u / 4.00u in 4 fingers} -300 -300 0 0 0.3 0.3 {}
T {written by cells/mir_block/mir_cells.py --write from cells/mir_block/sizes.toml, with literal sizes} -300 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
N 20 -30 20 -50 {lab=VDD}
N 20 30 20 50 {lab=IN}
N -20 0 -40 0 {lab=IN}
N 20 0 40 0 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIN
l=4.00u
w=8.00u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l_MIN_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 50 1 0 {name=l_MIN_b sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_MIN_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 0 0 1 {name=l_MIN_s sig_type=std_logic lab=VDD}
N 220 -30 220 -50 {lab=VDD}
N 220 30 220 50 {lab=OUT}
N 180 0 160 0 {lab=IN}
N 220 0 240 0 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MOUT
l=4.00u
w=8.00u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l_MOUT_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 50 1 0 {name=l_MOUT_b sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_MOUT_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l_MOUT_s sig_type=std_logic lab=VDD}
