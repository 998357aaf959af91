v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 320 140 0 0 {name=p1 lab=col}
C {devices/iopin.sym} 300 60 0 0 {name=p2 lab=calh}
C {devices/iopin.sym} -240 60 0 1 {name=p3 lab=calhb}
C {devices/iopin.sym} -140 -250 0 1 {name=p4 lab=vbp}
C {devices/iopin.sym} -140 -100 0 1 {name=p5 lab=vbpc}
C {devices/iopin.sym} -140 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -240 200 0 1 {name=p7 lab=vss}
C {devices/iopin.sym} -240 140 0 1 {name=p8 lab=dump}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPS1 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {stack of two as MPREF, low gm/Id
and 680 um2 for about 0.15% sigma} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPS2 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPSC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {cascode} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 60 0 1 {name=MPCOL W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {PMOS so read mode
has no on nfet} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 60 0 0 {name=MPDUMP W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {steers the current into the
comparator's bias while calibrating} -400 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 -120 0 0 {name=CWxd m=1 value=2f}
C {devices/capa.sym} 160 -220 0 0 {name=CWxe m=1 value=2f}
C {devices/capa.sym} 60 30 0 0 {name=CWyd m=1 value=3f}
T {wire load} 40 120 0 0 0.2 0.2 {}
N -140 -400 60 -400 {lab=vdd}
N 20 -330 20 -400 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 40 -400 {lab=vdd}
N 20 -270 20 -230 {lab=xe}
N 20 -170 20 -130 {lab=xd}
N 20 -200 40 -200 {lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -100 40 -100 {lab=vdd}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -20 -300 -60 -300 {lab=vbp}
N -20 -200 -60 -200 {lab=vbp}
N -60 -300 -60 -200 {lab=vbp}
N -60 -250 -140 -250 {lab=vbp}
N -20 -100 -140 -100 {lab=vbpc}
N 20 -250 160 -250 {lab=xe}
N 160 -190 160 -180 {lab=vss}
C {devices/lab_pin.sym} 160 -180 1 0 {name=l3 sig_type=std_logic lab=vss}
N 20 -150 160 -150 {lab=xd}
N 160 -90 160 -80 {lab=vss}
C {devices/lab_pin.sym} 160 -80 1 0 {name=l4 sig_type=std_logic lab=vss}
N 20 -70 20 -20 {lab=yd}
N -120 -20 180 -20 {lab=yd}
N -120 -20 -120 30 {lab=yd}
N 180 -20 180 30 {lab=yd}
N 60 -20 60 0 {lab=yd}
N 60 60 60 200 {lab=vss}
N -120 90 -120 140 {lab=dump}
N -240 140 -120 140 {lab=dump}
N -240 200 200 200 {lab=vss}
N 180 90 180 140 {lab=col}
N 180 140 320 140 {lab=col}
N -160 60 -240 60 {lab=calhb}
N 220 60 300 60 {lab=calh}
N -120 60 -100 60 {lab=vdd}
C {devices/lab_pin.sym} -100 60 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 180 60 160 60 {lab=vdd}
C {devices/lab_pin.sym} 160 60 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 20 -240 0 0 {name=l7 sig_type=std_logic lab=xe}
C {devices/lab_wire.sym} 20 -140 0 0 {name=l8 sig_type=std_logic lab=xd}
C {devices/lab_wire.sym} -40 -20 0 0 {name=l9 sig_type=std_logic lab=yd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 80 0 0 {name=CPSR model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
T {70 fF from vdd cancels at col the ripple that
out's capacitance to vdd puts on the load,
eight times smaller since the amplifier multiplies it} 440 60 0 0 0.2 0.2 {}
N 400 50 400 30 {lab=vdd}
C {devices/lab_pin.sym} 400 30 3 0 {name=l10 sig_type=std_logic lab=vdd}
N 400 110 400 140 {lab=col}
N 320 140 400 140 {lab=col}
