v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/comparator.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MEP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {en inverter, minimum size} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MEN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {en inverter, minimum size} 290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPD W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {diode for 2 uA from ibias} 550 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MPS W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {opens ibias in read mode} 810 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MPU W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {holds mirror off} 1070 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MPM W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 uA into the stack} 1330 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNC W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascode gate one VGS up} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MND W=2 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tail mirror diode} 290 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MNO W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {holds tail off in read mode} 550 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=MKC W=3 L=3 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds ncas against kickback} 810 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=MKB W=2 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {holds nbias against kickback} 1070 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MNT W=10 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {5x mirror, 10 uA tail} 1330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MIP W=36 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {72 um2 for 1.4 mV sigma} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 400 0 0 {name=MIN W=36 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {72 um2 for 1.4 mV sigma} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MCP W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {cascode keeps kickback off inp} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MCN W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {cascode keeps kickback off inn} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=MLA W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {long load for low offset} 1070 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 400 0 0 {name=MLB W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {long load for low offset} 1330 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MXA W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {half of diode for gain} 30 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 600 0 0 {name=MXB W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {half of diode for gain} 290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=MHT W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum size, off while calibrating} 550 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 600 0 0 {name=MHP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {minimum size} 810 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 600 0 0 {name=MHN W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {minimum size} 1070 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=MHOM W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {minimum size} 1330 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MHOP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {minimum size} 30 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 800 0 0 {name=MHC W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 770 0 0 {name=l101 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 240 800 0 0 {name=l102 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {minimum size} 290 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 800 0 0 {name=MHSB W=0.42 L=13.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 770 0 0 {name=l105 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 800 0 0 {name=l106 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 830 0 0 {name=l107 sig_type=std_logic lab=hsink}
C {devices/lab_pin.sym} 540 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {two in series, narrowest W for 1/32 of MND} 550 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 800 0 0 {name=MHSA W=0.42 L=13.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l109 sig_type=std_logic lab=hsink}
C {devices/lab_pin.sym} 760 800 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MST W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l113 sig_type=std_logic lab=satail}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l114 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
T {StrongARM tail, 4 um for a fast decision} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1000 0 0 {name=MS1 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 970 0 0 {name=l117 sig_type=std_logic lab=int1}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l118 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l119 sig_type=std_logic lab=satail}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
T {offset divided by preamp gain} 290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1000 0 0 {name=MS2 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 970 0 0 {name=l121 sig_type=std_logic lab=int2}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l122 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l123 sig_type=std_logic lab=satail}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {offset divided by preamp gain} 550 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1000 0 0 {name=MS3 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l125 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l126 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l127 sig_type=std_logic lab=int1}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
T {latch NMOS pair} 810 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1000 0 0 {name=MS4 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l129 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l130 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l131 sig_type=std_logic lab=int2}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {latch NMOS pair} 1070 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1000 0 0 {name=MS5 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l134 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l135 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {latch PMOS pair} 1330 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MS6 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l138 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l139 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {latch PMOS pair} 30 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1200 0 0 {name=MR1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l142 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l143 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {reset to vdd while strobe is low} 290 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=MR2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l146 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l147 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {reset to vdd while strobe is low} 550 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1200 0 0 {name=MR3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l150 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l151 sig_type=std_logic lab=int1}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {reset to vdd while strobe is low} 810 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1200 0 0 {name=MR4 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l154 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l155 sig_type=std_logic lab=int2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {reset to vdd while strobe is low} 1070 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1200 0 0 {name=MIS1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l158 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l159 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {equal loads on both latch outputs} 1330 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MIS2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l161 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l162 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l164 sig_type=std_logic lab=vss}
T {same load on both latch outputs} 30 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1400 0 0 {name=MIR1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l166 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l167 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {equal loads on both latch outputs} 290 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1400 0 0 {name=MIR2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l169 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l170 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
T {same load on both latch outputs} 550 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1400 0 0 {name=MQP1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l174 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l175 sig_type=std_logic lab=qy}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {NOR latch, minimum length} 810 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1400 0 0 {name=MQP2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l177 sig_type=std_logic lab=qy}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l178 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l179 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {NOR latch, minimum length} 1070 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1400 0 0 {name=MQN1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l181 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l182 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {NOR latch, minimum length} 1330 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MQN2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l185 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l186 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l188 sig_type=std_logic lab=vss}
T {NOR latch, minimum length} 30 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1600 0 0 {name=MQE W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l189 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l190 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
T {q low in read mode, outruns the pull-up stack} 290 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1600 0 0 {name=MBP1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l194 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l195 sig_type=std_logic lab=qby}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {NOR latch, minimum length} 550 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1600 0 0 {name=MBP2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l197 sig_type=std_logic lab=qby}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l198 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l199 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {NOR latch, minimum length} 810 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=MBN1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l201 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l202 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l204 sig_type=std_logic lab=vss}
T {NOR latch, minimum length} 1070 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1600 0 0 {name=MBN2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l205 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l206 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 0 {name=l208 sig_type=std_logic lab=vss}
T {NOR latch, minimum length} 1330 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=CWENB m=1 value=2f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l209 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 1800 0 0 {name=CWPBIAS m=1 value=2f}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l211 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 1800 0 0 {name=CWNCAS m=1 value=2f}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l213 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 1800 0 0 {name=CWNBIAS m=1 value=2f}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l215 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 1800 0 0 {name=CWTAIL m=1 value=2f}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l217 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 1800 0 0 {name=CWDP m=1 value=1f}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l219 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=CWDN m=1 value=1f}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l221 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2000 0 0 {name=CWOUTM m=1 value=2f}
C {devices/lab_pin.sym} 260 1970 0 0 {name=l223 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 260 2030 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2000 0 0 {name=CWOUTP m=1 value=2f}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l225 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2000 0 0 {name=CWSATAIL m=1 value=1f}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l227 sig_type=std_logic lab=satail}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2000 0 0 {name=CWINT1 m=1 value=1f}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l229 sig_type=std_logic lab=int1}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 2000 0 0 {name=CWINT2 m=1 value=1f}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l231 sig_type=std_logic lab=int2}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=CWXO1 m=1 value=2f}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l233 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l234 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2200 0 0 {name=CWXO2 m=1 value=2f}
C {devices/lab_pin.sym} 260 2170 0 0 {name=l235 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 260 2230 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 2200 0 0 {name=CWQB m=1 value=1f}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l237 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 2200 0 0 {name=CWSET m=1 value=1f}
C {devices/lab_pin.sym} 780 2170 0 0 {name=l239 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 780 2230 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 2200 0 0 {name=CWRST m=1 value=1f}
C {devices/lab_pin.sym} 1040 2170 0 0 {name=l241 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1040 2230 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 2200 0 0 {name=CWQY m=1 value=1f}
C {devices/lab_pin.sym} 1300 2170 0 0 {name=l243 sig_type=std_logic lab=qy}
C {devices/lab_pin.sym} 1300 2230 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=CWQBY m=1 value=1f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l245 sig_type=std_logic lab=qby}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 2400 0 0 {name=CWHSINK m=1 value=1f}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l247 sig_type=std_logic lab=hsink}
C {devices/lab_pin.sym} 260 2430 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=strobe}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=vss}
