v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/dark_source.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPS1 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=xe}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stack of two as MPREF, low gm/Id and 680 um2 for about 0.15% sigma} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPS2 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=xe}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPSC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {cascode} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPCOL W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=calh}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS so read mode has no on nfet} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPDUMP W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=calhb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {dumps the current while calibrating} 830 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 160 0 0 {name=CWxd m=1 value=2f}
C {devices/lab_pin.sym} 0 130 0 0 {name=l21 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 0 190 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 160 0 0 {name=CWxe m=1 value=2f}
C {devices/lab_pin.sym} 200 130 0 0 {name=l23 sig_type=std_logic lab=xe}
C {devices/lab_pin.sym} 200 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 160 0 0 {name=CWyd m=1 value=3f}
C {devices/lab_pin.sym} 400 130 0 0 {name=l25 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 400 190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=calh}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=calhb}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
