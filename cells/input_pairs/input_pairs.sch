v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VSS is the substrate guard ring: no device here, the layout p+ ring lands on it} -400 -150 0 0 0.3 0.3 {}
T {each pair sits in its own n-well, tied to the pair source; the drains of both pairs join on X and Y} -400 120 0 0 0.3 0.3 {}
N -260 0 -300 0 {lab=INP}
N -220 30 -220 70 {lab=Y}
N -220 -30 -220 -60 {lab=SP}
N -220 0 -170 0 {lab=SP}
N -170 0 -170 -60 {lab=SP}
N -20 0 20 0 {lab=INN}
N -60 30 -60 70 {lab=X}
N -60 -30 -60 -60 {lab=SP}
N -60 0 -110 0 {lab=SP}
N -110 0 -110 -60 {lab=SP}
N -220 -60 -170 -60 {lab=SP}
N -170 -60 -140 -60 {lab=SP}
N -140 -60 -110 -60 {lab=SP}
N -110 -60 -60 -60 {lab=SP}
N -140 -60 -140 -90 {lab=SP}
N 180 0 140 0 {lab=VREF}
N 220 30 220 70 {lab=Y}
N 220 -30 220 -60 {lab=SF}
N 220 0 270 0 {lab=SF}
N 270 0 270 -60 {lab=SF}
N 420 0 460 0 {lab=FB}
N 380 30 380 70 {lab=X}
N 380 -30 380 -60 {lab=SF}
N 380 0 330 0 {lab=SF}
N 330 0 330 -60 {lab=SF}
N 220 -60 270 -60 {lab=SF}
N 270 -60 300 -60 {lab=SF}
N 300 -60 330 -60 {lab=SF}
N 330 -60 380 -60 {lab=SF}
N 300 -60 300 -90 {lab=SF}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 0 0 0 {name=M1
l="tcleval([size_of input length_um]u)"
w="tcleval([size_of input width_um]u)"
ng="tcleval([size_of input fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 0 0 0 {name=p1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -220 70 0 0 {name=p2 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 0 0 1 {name=M2
l="tcleval([size_of input length_um]u)"
w="tcleval([size_of input width_um]u)"
ng="tcleval([size_of input fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 0 1 {name=p3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -60 70 0 1 {name=p4 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -140 -90 0 1 {name=p5 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3
l="tcleval([size_of input length_um]u)"
w="tcleval([size_of input width_um]u)"
ng="tcleval([size_of input fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 0 0 0 {name=p6 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 70 0 0 {name=p7 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 1 {name=M4
l="tcleval([size_of input length_um]u)"
w="tcleval([size_of input width_um]u)"
ng="tcleval([size_of input fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 0 0 1 {name=p8 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 380 70 0 1 {name=p9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 300 -90 0 1 {name=p10 sig_type=std_logic lab=SF}
C {devices/ipin.sym} -400 -240 0 0 {name=p101 lab=INP}
C {devices/ipin.sym} -400 -220 0 0 {name=p102 lab=INN}
C {devices/ipin.sym} -400 -200 0 0 {name=p103 lab=VREF}
C {devices/ipin.sym} -400 -180 0 0 {name=p104 lab=FB}
C {devices/opin.sym} -360 -240 0 0 {name=p105 lab=Y}
C {devices/opin.sym} -360 -220 0 0 {name=p106 lab=X}
C {devices/iopin.sym} -240 -240 0 0 {name=p109 lab=SP}
C {devices/iopin.sym} -240 -220 0 0 {name=p110 lab=SF}
C {devices/iopin.sym} -240 -200 0 0 {name=p111 lab=VSS}
