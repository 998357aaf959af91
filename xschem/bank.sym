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
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
L 4 -80 0 -60 0 {}
T {iref} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ibp[1:64] dir=inout}
L 4 60 0 80 0 {}
T {ibp[1:64]} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vbpc dir=inout}
L 4 60 20 80 20 {}
T {vbpc} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=repm dir=inout}
L 4 60 40 80 40 {}
T {repm} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=repm_sense dir=inout}
L 4 60 60 80 60 {}
T {repm_sense} 55 54 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 82 0 0 0.2 0.2 {}
