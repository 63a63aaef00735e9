v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 60 0 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=O2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {O2} -95 -7.5 0 0 0.2 0.2 {}
T {OUT} 95 -7.5 0 1 0.2 0.2 {}
T {VSS} -15 35 0 0 0.2 0.2 {}
