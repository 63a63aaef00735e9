v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -40 -140 -40 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 120 -80 100 -80 {}
L 4 120 -40 100 -40 {}
L 4 120 0 100 0 {}
L 4 120 40 100 40 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDD dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IBIAS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=NB dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=PC dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=TP dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=TF dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=SP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=SF dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=O2 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=OUT dir=out}
T {VDD} -55 -115 0 0 0.2 0.2 {}
T {IBIAS} -95 -87.5 0 0 0.2 0.2 {}
T {NB} -95 -47.5 0 0 0.2 0.2 {}
T {PC} -95 -7.5 0 0 0.2 0.2 {}
T {TP} -95 32.5 0 0 0.2 0.2 {}
T {TF} -95 72.5 0 0 0.2 0.2 {}
T {SP} 95 -87.5 0 1 0.2 0.2 {}
T {SF} 95 -47.5 0 1 0.2 0.2 {}
T {O2} 95 -7.5 0 1 0.2 0.2 {}
T {OUT} 95 32.5 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
