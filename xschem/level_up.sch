v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 80 0 0 1 {name=p2 lab=out}
C {devices/iopin.sym} 760 0 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -300 -140 0 1 {name=p4 lab=vlogic}
C {devices/iopin.sym} 100 -240 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=MIP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
T {core inverter on vlogic} -330 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MIN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
T {1.8 V inverter on vlogic} -330 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 140 0 0 {name=MN1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {wins at 1.6 V against 3.6 V} 290 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 140 0 1 {name=MN2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -140 0 1 {name=MP1 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {weak pull-up} 380 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -140 0 0 {name=MP2 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -140 0 1 {name=MOP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {output buffer into 20 fF} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 140 0 1 {name=MON W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -140 0 0 {name=MBP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {output buffer into 20 fF} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 140 0 0 {name=MBN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/capa.sym} -120 50 0 0 {name=CWINB m=1 value=1f}
C {devices/capa.sym} 600 60 0 0 {name=CWSET m=1 value=1f}
C {devices/capa.sym} 240 60 0 0 {name=CWSETB m=1 value=1f}
T {wire load} -100 120 0 0 0.2 0.2 {}
N -300 -140 -180 -140 {lab=vlogic}
N -180 -90 -180 -140 {lab=vlogic}
N -180 -60 -160 -60 {lab=vlogic}
N -160 -60 -160 -120 {lab=vlogic}
N -160 -120 -180 -120 {lab=vlogic}
N -220 -60 -220 60 {lab=in}
N -300 0 -220 0 {lab=in}
N -180 -30 -180 30 {lab=inb}
N -180 0 -80 0 {lab=inb}
C {devices/lab_pin.sym} -80 0 0 1 {name=l1 sig_type=std_logic lab=inb}
N -120 0 -120 20 {lab=inb}
N -120 80 -120 240 {lab=vss}
N -180 90 -180 240 {lab=vss}
N -180 60 -160 60 {lab=vss}
N -160 60 -160 240 {lab=vss}
N -300 240 700 240 {lab=vss}
N 100 -240 700 -240 {lab=vdd}
N 320 -170 320 -240 {lab=vdd}
N 320 -140 300 -140 {lab=vdd}
N 300 -140 300 -240 {lab=vdd}
N 500 -170 500 -240 {lab=vdd}
N 500 -140 520 -140 {lab=vdd}
N 520 -140 520 -240 {lab=vdd}
N 360 -140 380 -140 {lab=set}
N 380 -140 380 -190 {lab=set}
C {devices/lab_pin.sym} 380 -190 3 0 {name=l2 sig_type=std_logic lab=set}
N 460 -140 440 -140 {lab=setb}
N 440 -140 440 -190 {lab=setb}
C {devices/lab_pin.sym} 440 -190 3 0 {name=l3 sig_type=std_logic lab=setb}
N 320 -110 320 110 {lab=setb}
N 500 -110 500 110 {lab=set}
C {devices/lab_pin.sym} 280 140 0 0 {name=l4 sig_type=std_logic lab=in}
N 320 170 320 240 {lab=vss}
N 320 140 340 140 {lab=vss}
N 340 140 340 240 {lab=vss}
N 540 140 560 140 {lab=inb}
C {devices/lab_pin.sym} 560 140 0 1 {name=l5 sig_type=std_logic lab=inb}
N 500 170 500 240 {lab=vss}
N 500 140 480 140 {lab=vss}
N 480 140 480 240 {lab=vss}
N 160 -170 160 -240 {lab=vdd}
N 160 -140 140 -140 {lab=vdd}
N 140 -140 140 -240 {lab=vdd}
N 160 170 160 240 {lab=vss}
N 160 140 140 140 {lab=vss}
N 140 140 140 240 {lab=vss}
N 200 -140 200 140 {lab=setb}
N 320 0 200 0 {lab=setb}
N 160 -110 160 110 {lab=out}
N 160 0 80 0 {lab=out}
N 240 0 240 30 {lab=setb}
N 240 90 240 240 {lab=vss}
N 660 -170 660 -240 {lab=vdd}
N 660 -140 680 -140 {lab=vdd}
N 680 -140 680 -240 {lab=vdd}
N 660 170 660 240 {lab=vss}
N 660 140 680 140 {lab=vss}
N 680 140 680 240 {lab=vss}
N 620 -140 620 140 {lab=set}
N 500 0 620 0 {lab=set}
N 600 0 600 30 {lab=set}
N 600 90 600 240 {lab=vss}
N 660 -110 660 110 {lab=outb}
N 660 0 760 0 {lab=outb}
C {devices/lab_wire.sym} 320 -60 0 0 {name=l6 sig_type=std_logic lab=setb}
C {devices/lab_wire.sym} 500 -60 0 0 {name=l7 sig_type=std_logic lab=set}
