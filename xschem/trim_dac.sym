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
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d5 dir=inout}
L 4 -80 0 -60 0 {}
T {d5} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d4 dir=inout}
L 4 -80 20 -60 20 {}
T {d4} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=d3 dir=inout}
L 4 -80 40 -60 40 {}
T {d3} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=d2 dir=inout}
L 4 -80 60 -60 60 {}
T {d2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=d1 dir=inout}
L 4 -80 80 -60 80 {}
T {d1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=d0 dir=inout}
L 4 -80 100 -60 100 {}
T {d0} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=db5 dir=inout}
L 4 -80 120 -60 120 {}
T {db5} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=db4 dir=inout}
L 4 -80 140 -60 140 {}
T {db4} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=db3 dir=inout}
L 4 -80 160 -60 160 {}
T {db3} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=db2 dir=inout}
L 4 -80 180 -60 180 {}
T {db2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=db1 dir=inout}
L 4 -80 200 -60 200 {}
T {db1} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=db0 dir=inout}
L 4 -80 220 -60 220 {}
T {db0} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=iref dir=inout}
L 4 -80 240 -60 240 {}
T {iref} -55 234 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
L 4 0 260 0 280 {}
T {vss} 5 246 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {@symname} -60 285 0 0 0.25 0.25 {}
