v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=X}
N 20 30 20 50 {lab=VSS}
N -20 0 -40 0 {lab=X}
N 20 0 40 0 {lab=VSS}
N 220 -30 220 -50 {lab=Y}
N 220 30 220 50 {lab=VSS}
N 180 0 160 0 {lab=X}
N 220 0 240 0 {lab=VSS}
N 420 -30 420 -50 {lab=O2}
N 420 30 420 50 {lab=VSS}
N 380 0 360 0 {lab=Y}
N 420 0 440 0 {lab=VSS}
N 620 -30 620 -50 {lab=NB}
N 620 30 620 50 {lab=VSS}
N 580 0 560 0 {lab=NB}
N 620 0 640 0 {lab=VSS}
N 820 -30 820 -50 {lab=PC}
N 820 30 820 50 {lab=VSS}
N 780 0 760 0 {lab=NB}
N 820 0 840 0 {lab=VSS}
T {the mirror load of both pairs, the second stage and the sink that biases the tail cascodes} -400 -420 0 0 0.3 0.3 {}
T {finger counts are literal: change them together with layout.py} -400 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -400 -200 0 0 {name=p3 lab=O2}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=PC}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNMD
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 50 1 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 40 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNMO
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 50 1 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 0 0 0 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 240 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2
l="tcleval([size_of second length_um]u)"
w="tcleval([size_of second width_um]u)"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l45 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 420 50 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 0 0 0 {name=l47 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNSD
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -50 3 0 {name=l49 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 50 1 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l51 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNS
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -50 3 0 {name=l53 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 820 50 1 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l55 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 840 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
