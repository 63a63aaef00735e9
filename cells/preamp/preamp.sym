v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 -120 120 {}
L 4 -120 -120 120 0 {}
L 4 -120 120 120 0 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VREF dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=IBIAS dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
T {VDD} -15 -55 0 0 0.2 0.2 {}
T {VSS} -15 40 0 0 0.2 0.2 {}
T {INP} -115 -87.5 0 0 0.2 0.2 {}
T {INN} -115 -47.5 0 0 0.2 0.2 {}
T {VREF} -115 32.5 0 0 0.2 0.2 {}
T {IBIAS} -115 72.5 0 0 0.2 0.2 {}
T {OUT} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 0 -140 0 0 0.2 0.2 {}
