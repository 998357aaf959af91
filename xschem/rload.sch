v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 0 0 1 {name=p1 lab=out}
C {devices/iopin.sym} 160 0 0 0 {name=p2 lab=vmid}
C {devices/iopin.sym} -160 80 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 3 0 {name=R1 W=3 L=183.6 model=res_high_po spiceprefix=X mult=1}
T {20.0 kOhm at tt, 0.09% sigma} -80 -90 0 0 0.2 0.2 {}
N -160 0 -30 0 {lab=out}
N 30 0 160 0 {lab=vmid}
N 0 20 0 80 {lab=vss}
N -160 80 0 80 {lab=vss}
