v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mir_n7c: NMOS mirror of ratio 1:7, cascoded, every unit 8.00u / 10.00u in 4 fingers} -300 -300 0 0 0.3 0.3 {}
T {written by cells/mir_block/mir_cells.py --write from cells/mir_block/sizes.toml, with literal sizes} -300 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=DIN}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=DOUT}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
N 20 -30 20 -50 {lab=DIN}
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
C {devices/lab_pin.sym} 20 -50 3 0 {name=l_MIN_t sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 20 50 1 0 {name=l_MIN_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_MIN_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 0 0 1 {name=l_MIN_s sig_type=std_logic lab=VSS}
N 220 -30 220 -50 {lab=DOUT}
N 220 30 220 50 {lab=VSS}
N 180 0 160 0 {lab=IN}
N 220 0 240 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MOUT[6:0]
l=10.00u
w=8.00u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l_MOUT_t sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 220 50 1 0 {name=l_MOUT_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_MOUT_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 240 0 0 1 {name=l_MOUT_s sig_type=std_logic lab=VSS}
N 20 -230 20 -250 {lab=IN}
N 20 -170 20 -150 {lab=DIN}
N -20 -200 -40 -200 {lab=VC}
N 20 -200 40 -200 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MCIN
l=1.00u
w=10.00u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 3 0 {name=l_MCIN_t sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -150 1 0 {name=l_MCIN_b sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l_MCIN_g sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l_MCIN_s sig_type=std_logic lab=VSS}
N 220 -230 220 -250 {lab=OUT}
N 220 -170 220 -150 {lab=DOUT}
N 180 -200 160 -200 {lab=VC}
N 220 -200 240 -200 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MCOUT[6:0]
l=1.00u
w=10.00u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 3 0 {name=l_MCOUT_t sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -150 1 0 {name=l_MCOUT_b sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l_MCOUT_g sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l_MCOUT_s sig_type=std_logic lab=VSS}
N 420 -130 420 -150 {lab=VC}
N 420 -70 420 -50 {lab=VSS}
N 380 -100 360 -100 {lab=VC}
N 420 -100 440 -100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MBIAS
l=5.00u
w=1.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 3 0 {name=l_MBIAS_t sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l_MBIAS_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l_MBIAS_g sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l_MBIAS_s sig_type=std_logic lab=VSS}
