v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 -60 -160 -60 -140 {}
L 4 60 -160 60 -140 {}
L 4 0 140 0 160 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VREF dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=FB dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=Y dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=X dir=out}
B 5 -62.5 -162.5 -57.5 -157.5 {name=SP dir=inout}
B 5 57.5 -162.5 62.5 -157.5 {name=SF dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -115 -87.5 0 0 0.2 0.2 {}
T {INN} -115 -47.5 0 0 0.2 0.2 {}
T {VREF} -115 32.5 0 0 0.2 0.2 {}
T {FB} -115 72.5 0 0 0.2 0.2 {}
T {Y} 115 -87.5 0 1 0.2 0.2 {}
T {X} 115 -47.5 0 1 0.2 0.2 {}
T {SP} -70 -135 0 0 0.2 0.2 {}
T {SF} 50 -135 0 0 0.2 0.2 {}
T {VSS} -15 115 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
