v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/level_down.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MAP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vlogic}
T {thick oxide for a 3.6 V gate} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MAN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {thick oxide for a 3.6 V gate} 290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vlogic}
T {second stage keeps cmp true} 550 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MBN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {second stage keeps cmp true} 810 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 0 0 0 {name=CWMID m=1 value=1f}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vlogic}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
