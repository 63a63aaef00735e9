v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -130 -100 -150 {lab=Y,ZN[16:0]}
N -100 -70 -100 -50 {lab=ZN[16:0],Z}
N 100 -130 100 -150 {lab=Z}
N 100 -70 100 -50 {lab=O2}
T {the nulling resistor in series with the Miller capacitor, from Y to O2} -400 -320 0 0 0.3 0.3 {}
T {the unit counts are literal: change them together with nulling_units and miller units in sizes.toml} -400 -290 0 0 0.3 0.3 {}
T {a cap_cmim top plate comes first: the top plates are on Z, the Metal5 bottom plates on O2} -400 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -220 0 0 {name=p1 lab=Y}
C {devices/iopin.sym} -360 -220 0 0 {name=p2 lab=O2}
C {devices/iopin.sym} -240 -220 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RZ[17:0]
w="tcleval([size_of divider unit_width_um]u)"
l="tcleval([size_of divider unit_length_um]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -150 3 0 {name=l1 sig_type=std_logic lab=Y,ZN[16:0]}
C {devices/lab_pin.sym} -100 -50 1 0 {name=l2 sig_type=std_logic lab=ZN[16:0],Z}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=CC[5:0]
model=cap_cmim
w="tcleval([size_of miller unit_um]u)"
l="tcleval([size_of miller unit_um]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -150 3 0 {name=l3 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 100 -50 1 0 {name=l4 sig_type=std_logic lab=O2}
