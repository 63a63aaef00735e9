v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -110 20 -130 {lab=X}
N 20 -50 20 -30 {lab=XS}
N -20 -80 -40 -80 {lab=X}
N 20 -80 40 -80 {lab=VSS}
N 20 50 20 30 {lab=XS}
N 20 110 20 130 {lab=VSS}
N -20 80 -40 80 {lab=X}
N 20 80 40 80 {lab=VSS}
N 220 -110 220 -130 {lab=Y}
N 220 -50 220 -30 {lab=YS}
N 180 -80 160 -80 {lab=X}
N 220 -80 240 -80 {lab=VSS}
N 220 50 220 30 {lab=YS}
N 220 110 220 130 {lab=VSS}
N 180 80 160 80 {lab=X}
N 220 80 240 80 {lab=VSS}
N 420 -110 420 -130 {lab=O2}
N 420 -50 420 -30 {lab=O2S}
N 380 -80 360 -80 {lab=Y}
N 420 -80 440 -80 {lab=VSS}
N 420 50 420 30 {lab=O2S}
N 420 110 420 130 {lab=VSS}
N 380 80 360 80 {lab=Y}
N 420 80 440 80 {lab=VSS}
N 620 -30 620 -50 {lab=NB}
N 620 30 620 50 {lab=VSS}
N 580 0 560 0 {lab=NB}
N 620 0 640 0 {lab=VSS}
N 820 -30 820 -50 {lab=PC}
N 820 30 820 50 {lab=VSS}
N 780 0 760 0 {lab=NB}
N 820 0 840 0 {lab=VSS}
T {the mirror load of both pairs, the second stage and the sink that biases the tail cascodes} -400 -420 0 0 0.3 0.3 {}
T {each load device and the second stage is a series stack of two with joined gates, inner nodes XS, YS and O2S} -400 -390 0 0 0.3 0.3 {}
T {the stack count is drawn here, and layout.py refuses a sizes file whose stack differs} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -400 -200 0 0 {name=p3 lab=O2}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=PC}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MNMD1
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng="tcleval([size_of mirror fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 3 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l38 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNMD2
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng="tcleval([size_of mirror fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 3 0 {name=l41 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 20 130 1 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 80 0 0 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 40 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MNMO1
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng="tcleval([size_of mirror fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 3 0 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 -30 1 0 {name=l46 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l47 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MNMO2
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng="tcleval([size_of mirror fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 3 0 {name=l49 sig_type=std_logic lab=YS}
C {devices/lab_pin.sym} 220 130 1 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 80 0 0 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 240 80 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MN21
l="tcleval([size_of second length_um]u)"
w="tcleval([size_of second width_um]u)"
ng="tcleval([size_of second fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 3 0 {name=l53 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 420 -30 1 0 {name=l54 sig_type=std_logic lab=O2S}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l55 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN22
l="tcleval([size_of second length_um]u)"
w="tcleval([size_of second width_um]u)"
ng="tcleval([size_of second fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 3 0 {name=l57 sig_type=std_logic lab=O2S}
C {devices/lab_pin.sym} 420 130 1 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 80 0 0 {name=l59 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 80 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNSD
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng="tcleval([size_of sink fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -50 3 0 {name=l61 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 50 1 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l63 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 640 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNS
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng="tcleval([size_of sink fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -50 3 0 {name=l65 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 820 50 1 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l67 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 840 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
