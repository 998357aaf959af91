v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=out dir=inout}
L 4 -80 0 -60 0 {}
T {out} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vmid dir=inout}
L 4 60 0 80 0 {}
T {vmid} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
