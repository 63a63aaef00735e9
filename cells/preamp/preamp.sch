v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -1940 -380 0 0 0.4 0.4 {}
T {the reference current leaves the cell at IBIAS} -1940 240 0 0 0.25 0.25 {}
T {tails} -1120 -380 0 0 0.4 0.4 {}
T {input pairs} -540 -380 0 0 0.4 0.4 {}
T {mirror load} -540 160 0 0 0.4 0.4 {}
T {second stage} -40 -380 0 0 0.4 0.4 {}
T {miller compensation} 220 -380 0 0 0.4 0.4 {}
T {follower} 500 -380 0 0 0.4 0.4 {}
T {feedback divider} 800 -380 0 0 0.4 0.4 {}
T {R2 is two parallel strings of two units} 800 300 0 0 0.25 0.25 {}
T {array widths are literal: change them together with the unit counts in sizes.toml} -1940 420 0 0 0.25 0.25 {}
N -1880 -170 -1880 -150 {lab=IBIAS}
N -1880 -230 -1880 -250 {lab=VDD}
N -1920 -200 -1940 -200 {lab=IBIAS}
N -1880 -200 -1860 -200 {lab=VDD}
N -1620 -170 -1620 -150 {lab=NB}
N -1620 -230 -1620 -250 {lab=VDD}
N -1660 -200 -1680 -200 {lab=IBIAS}
N -1620 -200 -1600 -200 {lab=VDD}
N -1360 -170 -1360 -150 {lab=PC}
N -1360 -230 -1360 -250 {lab=VDD}
N -1400 -200 -1420 -200 {lab=PC}
N -1360 -200 -1340 -200 {lab=VDD}
N -1620 70 -1620 50 {lab=NB}
N -1620 130 -1620 150 {lab=VSS}
N -1660 100 -1680 100 {lab=NB}
N -1620 100 -1600 100 {lab=VSS}
N -1360 70 -1360 50 {lab=PC}
N -1360 130 -1360 150 {lab=VSS}
N -1400 100 -1420 100 {lab=NB}
N -1360 100 -1340 100 {lab=VSS}
N -1060 -170 -1060 -150 {lab=TP}
N -1060 -230 -1060 -250 {lab=VDD}
N -1100 -200 -1120 -200 {lab=IBIAS}
N -1060 -200 -1040 -200 {lab=VDD}
N -1060 10 -1060 30 {lab=SP}
N -1060 -50 -1060 -70 {lab=TP}
N -1100 -20 -1120 -20 {lab=PC}
N -1060 -20 -1040 -20 {lab=VDD}
N -800 -170 -800 -150 {lab=TF}
N -800 -230 -800 -250 {lab=VDD}
N -840 -200 -860 -200 {lab=IBIAS}
N -800 -200 -780 -200 {lab=VDD}
N -800 10 -800 30 {lab=SF}
N -800 -50 -800 -70 {lab=TF}
N -840 -20 -860 -20 {lab=PC}
N -800 -20 -780 -20 {lab=VDD}
N -540 -180 -560 -180 {lab=INP}
N -540 -140 -560 -140 {lab=INN}
N -540 -60 -560 -60 {lab=VREF}
N -540 -20 -560 -20 {lab=FB}
N -260 -180 -240 -180 {lab=Y}
N -260 -140 -240 -140 {lab=X}
N -260 -60 -240 -60 {lab=Y}
N -260 -20 -240 -20 {lab=X}
N -460 -260 -460 -280 {lab=SP}
N -340 -260 -340 -280 {lab=SF}
N -400 60 -400 80 {lab=VSS}
N -480 270 -480 250 {lab=X}
N -480 330 -480 350 {lab=VSS}
N -520 300 -540 300 {lab=X}
N -480 300 -460 300 {lab=VSS}
N -220 270 -220 250 {lab=Y}
N -220 330 -220 350 {lab=VSS}
N -260 300 -280 300 {lab=X}
N -220 300 -200 300 {lab=VSS}
N 20 -170 20 -150 {lab=O2}
N 20 -230 20 -250 {lab=VDD}
N -20 -200 -40 -200 {lab=IBIAS}
N 20 -200 40 -200 {lab=VDD}
N 20 70 20 50 {lab=O2}
N 20 130 20 150 {lab=VSS}
N -20 100 -40 100 {lab=Y}
N 20 100 40 100 {lab=VSS}
N 280 -230 280 -250 {lab=Y,ZN[9:0]}
N 280 -170 280 -150 {lab=ZN[9:0],Z}
N 280 -10 280 -30 {lab=Z}
N 280 50 280 70 {lab=O2}
N 560 -170 560 -150 {lab=OUT}
N 560 -230 560 -250 {lab=VDD}
N 520 -200 500 -200 {lab=IBIAS}
N 560 -200 580 -200 {lab=VDD}
N 560 50 560 70 {lab=VSS}
N 560 -10 560 -30 {lab=OUT}
N 520 20 500 20 {lab=O2}
N 560 20 580 20 {lab=OUT}
N 860 -230 860 -250 {lab=OUT,R1N[37:0]}
N 860 -170 860 -150 {lab=R1N[37:0],FB}
N 860 -10 860 -30 {lab=FB}
N 860 50 860 70 {lab=R2N[1:0]}
N 860 170 860 150 {lab=R2N[1:0]}
N 860 230 860 250 {lab=VREF}
C {devices/ipin.sym} -1940 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1940 -580 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1940 -560 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -1940 -540 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -1940 -520 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -1940 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1940 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 -200 0 0 {name=MPREF
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1880 -150 1 0 {name=l101 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1880 -250 3 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1940 -200 0 0 {name=l103 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1860 -200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1640 -200 0 0 {name=MPNB
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1620 -150 1 0 {name=l105 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -1620 -250 3 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1680 -200 0 0 {name=l107 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1600 -200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1380 -200 0 0 {name=MPCB
l="tcleval([size_of cascode_bias length_um]u)"
w="tcleval([size_of cascode_bias width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1360 -150 1 0 {name=l109 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -1360 -250 3 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l111 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -1340 -200 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 100 0 0 {name=MNSD
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1620 50 3 0 {name=l113 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -1620 150 1 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1680 100 0 0 {name=l115 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -1600 100 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1380 100 0 0 {name=MNS
l="tcleval([size_of sink length_um]u)"
w="tcleval([size_of sink width_um]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1360 50 3 0 {name=l117 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -1360 150 1 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l119 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -1340 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -200 0 0 {name=MPTP[5:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1060 -150 1 0 {name=l121 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -1060 -250 3 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l123 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -1040 -200 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -20 0 0 {name=MPCP[5:0]
l="tcleval([size_of cascode_p length_um]u)"
w="tcleval([size_of cascode_p width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1060 30 1 0 {name=l125 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -1060 -70 3 0 {name=l126 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -1120 -20 0 0 {name=l127 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -1040 -20 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -200 0 0 {name=MPTF[5:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -800 -150 1 0 {name=l129 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} -800 -250 3 0 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -860 -200 0 0 {name=l131 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -20 0 0 {name=MPCF[5:0]
l="tcleval([size_of cascode_p length_um]u)"
w="tcleval([size_of cascode_p width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -800 30 1 0 {name=l133 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} -800 -70 3 0 {name=l134 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} -860 -20 0 0 {name=l135 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -780 -20 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {input_pairs.sym} -400 -100 0 0 {name=XPAIRS}
C {devices/lab_pin.sym} -560 -180 0 0 {name=l137 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -560 -140 0 0 {name=l138 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -560 -60 0 0 {name=l139 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -560 -20 0 0 {name=l140 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -240 -180 0 1 {name=l141 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -240 -140 0 1 {name=l142 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -240 -60 0 1 {name=l143 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -240 -20 0 1 {name=l144 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -460 -280 3 0 {name=l145 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -340 -280 3 0 {name=l146 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} -400 80 1 0 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=MNMD
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 250 3 0 {name=l148 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -480 350 1 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 300 0 0 {name=l150 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -460 300 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 300 0 0 {name=MNMO
l="tcleval([size_of mirror length_um]u)"
w="tcleval([size_of mirror width_um]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 250 3 0 {name=l152 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -220 350 1 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 300 0 0 {name=l154 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -200 300 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPL[1:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 1 0 {name=l156 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 20 -250 3 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l158 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN2
l="tcleval([size_of second length_um]u)"
w="tcleval([size_of second width_um]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 3 0 {name=l160 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 20 150 1 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 100 0 0 {name=l162 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 40 100 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 280 -200 0 0 {name=RZ[10:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 -250 3 0 {name=l164 sig_type=std_logic lab=Y,ZN[9:0]}
C {devices/lab_pin.sym} 280 -150 1 0 {name=l165 sig_type=std_logic lab=ZN[9:0],Z}
C {sg13g2_pr/cap_cmim.sym} 280 20 0 0 {name=CC[9:0]
model=cap_cmim
w="tcleval([size_of miller unit_um]u)"
l="tcleval([size_of miller unit_um]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 3 0 {name=l166 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 280 70 1 0 {name=l167 sig_type=std_logic lab=O2}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -200 0 0 {name=MPFS[1:0]
l="tcleval([size_of reference length_um]u)"
w="tcleval([size_of reference width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -150 1 0 {name=l168 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 560 -250 3 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l170 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 20 0 0 {name=MPF
l="tcleval([size_of follower length_um]u)"
w="tcleval([size_of follower width_um]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 70 1 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -30 3 0 {name=l173 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 500 20 0 0 {name=l174 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 580 20 0 1 {name=l175 sig_type=std_logic lab=OUT}
C {sg13g2_pr/rppd.sym} 860 -200 0 0 {name=R1[38:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 860 -250 3 0 {name=l176 sig_type=std_logic lab=OUT,R1N[37:0]}
C {devices/lab_pin.sym} 860 -150 1 0 {name=l177 sig_type=std_logic lab=R1N[37:0],FB}
C {sg13g2_pr/rppd.sym} 860 20 0 0 {name=R2A[1:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 860 -30 3 0 {name=l178 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 860 70 1 0 {name=l179 sig_type=std_logic lab=R2N[1:0]}
C {sg13g2_pr/rppd.sym} 860 200 0 0 {name=R2B[1:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 860 150 3 0 {name=l180 sig_type=std_logic lab=R2N[1:0]}
C {devices/lab_pin.sym} 860 250 1 0 {name=l181 sig_type=std_logic lab=VREF}
