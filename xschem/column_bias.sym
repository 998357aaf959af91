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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=inout}
L 4 -80 0 -60 0 {}
T {ibias} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbpc dir=inout}
L 4 -80 20 -60 20 {}
T {vbpc} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=inout}
L 4 60 0 80 0 {}
T {vbp} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vgn dir=inout}
L 4 60 20 80 20 {}
T {vgn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vgp dir=inout}
L 4 60 40 80 40 {}
T {vgp} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=repm dir=inout}
L 4 60 60 80 60 {}
T {repm} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vcp dir=inout}
L 4 60 80 80 80 {}
T {vcp} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vcn dir=inout}
L 4 60 100 80 100 {}
T {vcn} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=vcpi dir=inout}
L 4 60 120 80 120 {}
T {vcpi} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vcni dir=inout}
L 4 60 140 80 140 {}
T {vcni} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=idac dir=inout}
L 4 60 160 80 160 {}
T {idac} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=icmp dir=inout}
L 4 60 180 80 180 {}
T {icmp} 55 174 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
L 4 0 220 0 240 {}
T {vss} 5 202 0 0 0.2 0.2 {}
