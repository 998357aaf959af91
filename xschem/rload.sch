v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/rload.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=3 L=183.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {20.0 kOhm at tt, 0.09% sigma} 30 -50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vmid}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
