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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=col dir=inout}
L 4 60 0 80 0 {}
T {col} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=dump dir=inout}
L 4 60 20 80 20 {}
T {dump} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=calh dir=inout}
L 4 -80 0 -60 0 {}
T {calh} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=calhb dir=inout}
L 4 -80 20 -60 20 {}
T {calhb} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=inout}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbpc dir=inout}
L 4 -80 60 -60 60 {}
T {vbpc} -55 54 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 66 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
