v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=X dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=Y dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=NB dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=PC dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=O2 dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {X} -95 -67.5 0 0 0.2 0.2 {}
T {Y} -95 -27.5 0 0 0.2 0.2 {}
T {NB} -95 12.5 0 0 0.2 0.2 {}
T {PC} -95 52.5 0 0 0.2 0.2 {}
T {O2} 95 -67.5 0 1 0.2 0.2 {}
T {VSS} -15 75 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
