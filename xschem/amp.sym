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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=col dir=inout}
L 4 -80 0 -60 0 {}
T {col} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vgn dir=inout}
L 4 -80 20 -60 20 {}
T {vgn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vgp dir=inout}
L 4 -80 40 -60 40 {}
T {vgp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=repm dir=inout}
L 4 -80 60 -60 60 {}
T {repm} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcp dir=inout}
L 4 -80 80 -60 80 {}
T {vcp} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcn dir=inout}
L 4 -80 100 -60 100 {}
T {vcn} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vcpi dir=inout}
L 4 -80 120 -60 120 {}
T {vcpi} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vcni dir=inout}
L 4 -80 140 -60 140 {}
T {vcni} -55 134 0 0 0.2 0.2 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vddi dir=inout}
L 4 -20 -40 -20 -20 {}
T {vddi} -15 -18 0 0 0.2 0.2 {}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
L 4 20 -40 20 -20 {}
T {vdd} 25 -18 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} 5 146 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {@symname} -60 185 0 0 0.25 0.25 {}
