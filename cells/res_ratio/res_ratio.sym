v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
T {@symname} -55 -10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
L 4 80 0 100 0 {}
L 4 0 80 0 100 {}
L 4 -100 0 -80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=M dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=B dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {A} 5 -75 0 0 0.2 0.2 {}
T {M} 75 -7.5 0 1 0.2 0.2 {}
T {B} 5 60 0 0 0.2 0.2 {}
T {VSS} -75 5 0 0 0.2 0.2 {}
