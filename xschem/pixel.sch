v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row select, on at 3.3 V gate} 240 -230 0 0 0.2 0.2 {}
T {L = 4 for a gentle transfer, 10 uA near 1.45 V gate} 240 -30 0 0 0.2 0.2 {}
T {reset, minimum size} 40 -30 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=col}
C {devices/ipin.sym} -200 -280 0 0 {name=p2 lab=rs}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=vrst}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=diode}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 0 0 0 {name=CW1 value=1f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 0 0 0 {name=CW2 value=1f}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 500 30 0 0 {name=l16 sig_type=std_logic lab=vss}
