v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -170 20 -150 {lab=IBIAS}
N 20 -230 20 -250 {lab=VDD}
N -20 -200 -40 -200 {lab=IBIAS}
N 20 -200 40 -200 {lab=VDD}
N 220 -170 220 -150 {lab=NB}
N 220 -230 220 -250 {lab=VDD}
N 180 -200 160 -200 {lab=IBIAS}
N 220 -200 240 -200 {lab=VDD}
N 420 -170 420 -150 {lab=TP}
N 420 -230 420 -250 {lab=VDD}
N 380 -200 360 -200 {lab=IBIAS}
N 420 -200 440 -200 {lab=VDD}
N 620 -170 620 -150 {lab=TF}
N 620 -230 620 -250 {lab=VDD}
N 580 -200 560 -200 {lab=IBIAS}
N 620 -200 640 -200 {lab=VDD}
N 820 -170 820 -150 {lab=O2}
N 820 -230 820 -250 {lab=VDD}
N 780 -200 760 -200 {lab=IBIAS}
N 820 -200 840 -200 {lab=VDD}
N 1020 -170 1020 -150 {lab=OUT}
N 1020 -230 1020 -250 {lab=VDD}
N 980 -200 960 -200 {lab=IBIAS}
N 1020 -200 1040 -200 {lab=VDD}
N 420 30 420 50 {lab=SP}
N 420 -30 420 -50 {lab=TP}
N 380 0 360 0 {lab=PC}
N 420 0 440 0 {lab=VDD}
N 620 30 620 50 {lab=SF}
N 620 -30 620 -50 {lab=TF}
N 580 0 560 0 {lab=PC}
N 620 0 640 0 {lab=VDD}
N 20 30 20 50 {lab=PC}
N 20 -30 20 -50 {lab=VDD}
N -20 0 -40 0 {lab=PC}
N 20 0 40 0 {lab=VDD}
T {every branch is mirrored from IBIAS in whole units of the reference device, 18 units in all} -400 -420 0 0 0.3 0.3 {}
T {the tails are cascoded; PC comes from the weak diode MPCB, fed by the NMOS sink in nmos_load; TP and TF are the tail drains, brought out so that the layout names them} -400 -390 0 0 0.3 0.3 {}
T {unit counts are literal: change them together with the [bias] table of sizes.toml} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=IBIAS}
C {devices/opin.sym} -400 -200 0 0 {name=p3 lab=NB}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=PC}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=TP}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=TF}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=SP}
C {devices/opin.sym} -400 -100 0 0 {name=p8 lab=SF}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=O2}
C {devices/opin.sym} -400 -60 0 0 {name=p10 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPREF
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 1 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -250 3 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPNB
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 1 0 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 -250 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPTP[5:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 1 0 {name=l9 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 420 -250 3 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPTF[5:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -150 1 0 {name=l13 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 620 -250 3 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPL[1:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 1 0 {name=l17 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 820 -250 3 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MPFS[1:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng="tcleval([size_of reference fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 -250 3 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPCP[5:0]
l="tcleval([size_of cascode_p length_um]u)"
w="tcleval([size_of cascode_p width_um]u)"
ng="tcleval([size_of cascode_p fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 1 0 {name=l25 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l26 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 440 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPCF[5:0]
l="tcleval([size_of cascode_p length_um]u)"
w="tcleval([size_of cascode_p width_um]u)"
ng="tcleval([size_of cascode_p fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 1 0 {name=l29 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 620 -50 3 0 {name=l30 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 560 0 0 0 {name=l31 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 640 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPCB
l="tcleval([size_of cascode_bias length_um]u)"
w="tcleval([size_of cascode_bias width_um]u)"
ng="tcleval([size_of cascode_bias fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 1 0 {name=l33 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 0 0 0 {name=l35 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 40 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
