v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=A dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=B dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {A} 5 -55 0 0 0.2 0.2 {}
T {B} 5 40 0 0 0.2 0.2 {}
T {VSS} -55 5 0 0 0.2 0.2 {}
