v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/level_up.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vlogic}
T {core inverter on vlogic} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MIN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.8 V inverter on vlogic} 290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wins at 1.6 V against 3.6 V} 550 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wins at 1.6 V against 3.6 V} 810 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP1 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak pull-up} 1070 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP2 W=0.42 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up} 1330 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MOP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output buffer into 20 fF} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MON W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output buffer into 20 fF} 290 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 200 0 0 {name=MBP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output buffer into 20 fF} 550 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MBN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output buffer into 20 fF} 810 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 200 0 0 {name=CWINB m=1 value=1f}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l41 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 200 0 0 {name=CWSET m=1 value=1f}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l43 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 400 0 0 {name=CWSETB m=1 value=1f}
C {devices/lab_pin.sym} 0 370 0 0 {name=l45 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 0 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vlogic}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=vss}
