v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the six cells of the layout: the schematic hierarchy is the layout hierarchy} -400 -800 0 0 0.4 0.4 {}
T {the reference current leaves the cell at IBIAS, and TP and TF are the tail drains inside pmos_bias} -400 -760 0 0 0.25 0.25 {}
C {devices/ipin.sym} -800 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -800 -580 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -800 -560 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -800 -540 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -800 -520 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -800 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -800 -480 0 0 {name=p7 lab=VSS}
C {input_pairs.sym} 0 0 0 0 {name=XPAIRS}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -140 40 0 0 {name=l3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -140 80 0 0 {name=l4 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l6 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l9 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 60 -160 0 1 {name=l10 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 0 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {pmos_bias.sym} 0 -500 0 0 {name=XBIAS}
C {devices/lab_pin.sym} -40 -640 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -580 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -120 -540 0 0 {name=l14 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l15 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -120 -460 0 0 {name=l16 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -120 -420 0 0 {name=l17 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l18 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l19 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l20 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {nmos_load.sym} 0 500 0 0 {name=XLOAD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -120 480 0 0 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -120 520 0 0 {name=l24 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -120 560 0 0 {name=l25 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 120 440 0 1 {name=l26 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 0 620 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {compensation.sym} 500 0 0 0 {name=XMILLER}
C {devices/lab_pin.sym} 380 0 0 0 {name=l28 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 0 0 1 {name=l29 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {follower.sym} 900 0 0 0 {name=XFOLLOWER}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 80 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {feedback.sym} -500 0 0 0 {name=XFEEDBACK}
C {devices/lab_pin.sym} -620 -40 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -380 0 0 1 {name=l35 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} -620 40 0 0 {name=l36 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -500 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
