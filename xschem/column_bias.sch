v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P REFERENCE} -200 -560 0 0 0.35 0.35 {}
T {REPLICA AND CASCODE GATE SOURCES} 300 -560 0 0 0.35 0.35 {}
T {CASCODE GATE DIODES} 1500 -560 0 0 0.35 0.35 {}
T {N REFERENCE AND SINKS} -200 260 0 0 0.35 0.35 {}
T {DECOUPLING} 2100 -560 0 0 0.35 0.35 {}
T {WIRE LOAD} -200 760 0 0 0.35 0.35 {}
T {Every gate here is rebuilt on the column's own rails from the bank's ibias, so a rail drop between bank and column does not move the dark level or the replica.} -200 -640 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=ibias}
N -400 -400 -370 -400 {lab=ibias}
C {devices/lab_pin.sym} -370 -400 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/iopin.sym} -400 -340 0 1 {name=p2 lab=vbpc}
N -400 -340 -370 -340 {lab=vbpc}
C {devices/lab_pin.sym} -370 -340 0 1 {name=l2 sig_type=std_logic lab=vbpc}
C {devices/iopin.sym} -400 -280 0 1 {name=p3 lab=vdd}
N -400 -280 -370 -280 {lab=vdd}
C {devices/lab_pin.sym} -370 -280 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -220 0 1 {name=p4 lab=vss}
N -400 -220 -370 -220 {lab=vss}
C {devices/lab_pin.sym} -370 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 2700 -400 0 0 {name=p5 lab=vbp}
N 2700 -400 2670 -400 {lab=vbp}
C {devices/lab_pin.sym} 2670 -400 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/iopin.sym} 2700 -340 0 0 {name=p6 lab=vgn}
N 2700 -340 2670 -340 {lab=vgn}
C {devices/lab_pin.sym} 2670 -340 0 0 {name=l6 sig_type=std_logic lab=vgn}
C {devices/iopin.sym} 2700 -280 0 0 {name=p7 lab=vgp}
N 2700 -280 2670 -280 {lab=vgp}
C {devices/lab_pin.sym} 2670 -280 0 0 {name=l7 sig_type=std_logic lab=vgp}
C {devices/iopin.sym} 2700 -220 0 0 {name=p8 lab=repm}
N 2700 -220 2670 -220 {lab=repm}
C {devices/lab_pin.sym} 2670 -220 0 0 {name=l8 sig_type=std_logic lab=repm}
C {devices/iopin.sym} 2700 -160 0 0 {name=p9 lab=vcp}
N 2700 -160 2670 -160 {lab=vcp}
C {devices/lab_pin.sym} 2670 -160 0 0 {name=l9 sig_type=std_logic lab=vcp}
C {devices/iopin.sym} 2700 -100 0 0 {name=p10 lab=vcn}
N 2700 -100 2670 -100 {lab=vcn}
C {devices/lab_pin.sym} 2670 -100 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {devices/iopin.sym} 2700 -40 0 0 {name=p11 lab=vcpi}
N 2700 -40 2670 -40 {lab=vcpi}
C {devices/lab_pin.sym} 2670 -40 0 0 {name=l11 sig_type=std_logic lab=vcpi}
C {devices/iopin.sym} 2700 20 0 0 {name=p12 lab=vcni}
N 2700 20 2670 20 {lab=vcni}
C {devices/lab_pin.sym} 2670 20 0 0 {name=l12 sig_type=std_logic lab=vcni}
C {devices/iopin.sym} 2700 80 0 0 {name=p13 lab=idac}
N 2700 80 2670 80 {lab=idac}
C {devices/lab_pin.sym} 2670 80 0 0 {name=l13 sig_type=std_logic lab=idac}
C {devices/iopin.sym} 2700 140 0 0 {name=p14 lab=icmp}
N 2700 140 2670 140 {lab=icmp}
C {devices/lab_pin.sym} 2670 140 0 0 {name=l14 sig_type=std_logic lab=icmp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=MPB1 W=3.4 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 20 -490 20 -510 {lab=vdd}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l15 sig_type=std_logic lab=vdd}
N -20 -460 -40 -460 {lab=vbp}
C {devices/lab_pin.sym} -40 -460 0 1 {name=l16 sig_type=std_logic lab=vbp}
N 20 -430 20 -410 {lab=xb1}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l17 sig_type=std_logic lab=xb1}
N 20 -460 40 -460 {lab=vdd}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {1 uA, a fifth of the dark source} 50 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -340 0 0 {name=MPB2 W=3.4 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 20 -370 20 -390 {lab=xb1}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l19 sig_type=std_logic lab=xb1}
N -20 -340 -40 -340 {lab=vbp}
C {devices/lab_pin.sym} -40 -340 0 1 {name=l20 sig_type=std_logic lab=vbp}
N 20 -310 20 -290 {lab=xb2}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l21 sig_type=std_logic lab=xb2}
N 20 -340 40 -340 {lab=vdd}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 0 0 {name=MPBC W=2 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 20 -250 20 -270 {lab=xb2}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l23 sig_type=std_logic lab=xb2}
N -20 -220 -40 -220 {lab=vbpc}
C {devices/lab_pin.sym} -40 -220 0 1 {name=l24 sig_type=std_logic lab=vbpc}
N 20 -190 20 -170 {lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l25 sig_type=std_logic lab=ibias}
N 20 -220 40 -220 {lab=vdd}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {cascode as in the dark source} 50 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 160 -120 0 0 {name=RF W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N 160 -150 160 -170 {lab=vbp}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l27 sig_type=std_logic lab=vbp}
N 160 -90 160 -70 {lab=ibias}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l28 sig_type=std_logic lab=ibias}
N 140 -120 120 -120 {lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {keeps the diode's noise off vbp. Its well is on vdd, so vbp follows vdd ripple.} 210 -140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -460 0 0 {name=MPREP W=9.07 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 420 -490 420 -510 {lab=vdd}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 380 -460 360 -460 {lab=vbp}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l31 sig_type=std_logic lab=vbp}
N 420 -430 420 -410 {lab=vgn}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l32 sig_type=std_logic lab=vgn}
N 420 -460 440 -460 {lab=vdd}
C {devices/lab_pin.sym} 440 -460 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {replica source, 5.5 uA: the input branch then reaches 5 uA at ss_hot, which the bandwidth row needs} 450 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -460 0 0 {name=MPCN W=8.1 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 660 -490 660 -510 {lab=vdd}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 620 -460 600 -460 {lab=vbp}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l35 sig_type=std_logic lab=vbp}
N 660 -430 660 -410 {lab=vcn}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l36 sig_type=std_logic lab=vcn}
N 660 -460 680 -460 {lab=vdd}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {4.9 uA for vcn} 690 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -460 0 0 {name=MPBK W=0.7 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 1320 -490 1320 -510 {lab=vdd}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1280 -460 1260 -460 {lab=vbp}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l39 sig_type=std_logic lab=vbp}
N 1320 -430 1320 -410 {lab=vbk}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l40 sig_type=std_logic lab=vbk}
N 1320 -460 1340 -460 {lab=vdd}
C {devices/lab_pin.sym} 1340 -460 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {0.5 uA for the kicked sinks} 1350 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -460 0 0 {name=MPSR W=0.756 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 1140 -490 1140 -510 {lab=vdd}
C {devices/lab_pin.sym} 1140 -510 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 1100 -460 1080 -460 {lab=vbp}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l43 sig_type=std_logic lab=vbp}
N 1140 -430 1140 -410 {lab=vbs}
C {devices/lab_pin.sym} 1140 -410 0 1 {name=l44 sig_type=std_logic lab=vbs}
N 1140 -460 1160 -460 {lab=vdd}
C {devices/lab_pin.sym} 1160 -460 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {0.52 uA for the sink reference, scaled with MPREP; narrow, so set by simulation} 1170 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -460 0 0 {name=MPCP[1..2] W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 1540 -490 1540 -510 {lab=vdd}
C {devices/lab_pin.sym} 1540 -510 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 1500 -460 1480 -460 {lab=vcp}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l47 sig_type=std_logic lab=vcp}
N 1540 -430 1540 -410 {lab=vcp}
C {devices/lab_pin.sym} 1540 -410 0 1 {name=l48 sig_type=std_logic lab=vcp}
N 1540 -460 1560 -460 {lab=vdd}
C {devices/lab_pin.sym} 1560 -460 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {two units of the old eight, same density} 1570 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -300 0 0 {name=RCPI W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N 1760 -330 1760 -350 {lab=vcp}
C {devices/lab_pin.sym} 1760 -350 0 1 {name=l50 sig_type=std_logic lab=vcp}
N 1760 -270 1760 -250 {lab=vcpi}
C {devices/lab_pin.sym} 1760 -250 0 1 {name=l51 sig_type=std_logic lab=vcpi}
N 1740 -300 1720 -300 {lab=vss}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {vcp at no current, its kicks filtered} 1810 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 460 0 0 {name=MNCN[1..2] W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 1540 430 1540 410 {lab=vcn}
C {devices/lab_pin.sym} 1540 410 0 1 {name=l53 sig_type=std_logic lab=vcn}
N 1500 460 1480 460 {lab=vcn}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l54 sig_type=std_logic lab=vcn}
N 1540 490 1540 510 {lab=vss}
C {devices/lab_pin.sym} 1540 510 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1540 460 1560 460 {lab=vss}
C {devices/lab_pin.sym} 1560 460 0 0 {name=l56 sig_type=std_logic lab=vss}
T {two units of the old eight, same density} 1570 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1760 300 0 0 {name=RCNI W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N 1760 270 1760 250 {lab=vcn}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l57 sig_type=std_logic lab=vcn}
N 1760 330 1760 350 {lab=vcni}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l58 sig_type=std_logic lab=vcni}
N 1740 300 1720 300 {lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l59 sig_type=std_logic lab=vss}
T {vcn at no current, its kicks filtered} 1810 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=MNSR W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 20 430 20 410 {lab=vbs}
C {devices/lab_pin.sym} 20 410 0 1 {name=l60 sig_type=std_logic lab=vbs}
N -20 460 -40 460 {lab=vbs}
C {devices/lab_pin.sym} -40 460 0 1 {name=l61 sig_type=std_logic lab=vbs}
N 20 490 20 510 {lab=vss}
C {devices/lab_pin.sym} 20 510 0 1 {name=l62 sig_type=std_logic lab=vss}
N 20 460 40 460 {lab=vss}
C {devices/lab_pin.sym} 40 460 0 0 {name=l63 sig_type=std_logic lab=vss}
T {weak inversion, so vgp may sit near 0.1 V} 50 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 460 0 0 {name=MNSINK W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 420 430 420 410 {lab=vgp}
C {devices/lab_pin.sym} 420 410 0 1 {name=l64 sig_type=std_logic lab=vgp}
N 380 460 360 460 {lab=vbs}
C {devices/lab_pin.sym} 360 460 0 1 {name=l65 sig_type=std_logic lab=vbs}
N 420 490 420 510 {lab=vss}
C {devices/lab_pin.sym} 420 510 0 1 {name=l66 sig_type=std_logic lab=vss}
N 420 460 440 460 {lab=vss}
C {devices/lab_pin.sym} 440 460 0 0 {name=l67 sig_type=std_logic lab=vss}
T {replica sink, 5 uA} 450 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 460 0 0 {name=MNCP W=20 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 660 430 660 410 {lab=vcp}
C {devices/lab_pin.sym} 660 410 0 1 {name=l68 sig_type=std_logic lab=vcp}
N 620 460 600 460 {lab=vbk}
C {devices/lab_pin.sym} 600 460 0 1 {name=l69 sig_type=std_logic lab=vbk}
N 660 490 660 510 {lab=vss}
C {devices/lab_pin.sym} 660 510 0 1 {name=l70 sig_type=std_logic lab=vss}
N 660 460 680 460 {lab=vss}
C {devices/lab_pin.sym} 680 460 0 0 {name=l71 sig_type=std_logic lab=vss}
T {5 uA for vcp} 690 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 460 0 0 {name=MNDAC W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 1140 430 1140 410 {lab=idac}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l72 sig_type=std_logic lab=idac}
N 1100 460 1080 460 {lab=vbk}
C {devices/lab_pin.sym} 1080 460 0 1 {name=l73 sig_type=std_logic lab=vbk}
N 1140 490 1140 510 {lab=vss}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1140 460 1160 460 {lab=vss}
C {devices/lab_pin.sym} 1160 460 0 0 {name=l75 sig_type=std_logic lab=vss}
T {1 uA} 1170 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -460 0 0 {name=MPCMP1 W=0.6 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2080 -490 2080 -510 {lab=vdd}
C {devices/lab_pin.sym} 2080 -510 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 2040 -460 2020 -460 {lab=vbp}
C {devices/lab_pin.sym} 2020 -460 0 1 {name=l77 sig_type=std_logic lab=vbp}
N 2080 -430 2080 -390 {lab=xcmp}
N 2080 -460 2100 -460 {lab=vdd}
C {devices/lab_pin.sym} 2100 -460 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -360 0 0 {name=MPCMP2 W=0.6 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2040 -360 2020 -360 {lab=vbp}
C {devices/lab_pin.sym} 2020 -360 0 1 {name=l135 sig_type=std_logic lab=vbp}
N 2080 -360 2100 -360 {lab=vdd}
C {devices/lab_pin.sym} 2100 -360 0 0 {name=l136 sig_type=std_logic lab=vdd}
N 2080 -330 2080 -310 {lab=icmp}
C {devices/lab_pin.sym} 2080 -310 0 1 {name=l78 sig_type=std_logic lab=icmp}
T {0.2 uA for the comparator's cascode gate, on in
both modes so that no switching reaches vbp} 2110 -490 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 460 0 0 {name=MNBK W=2 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 220 430 220 410 {lab=vbk}
C {devices/lab_pin.sym} 220 410 0 1 {name=l80 sig_type=std_logic lab=vbk}
N 180 460 160 460 {lab=vbk}
C {devices/lab_pin.sym} 160 460 0 1 {name=l81 sig_type=std_logic lab=vbk}
N 220 490 220 510 {lab=vss}
C {devices/lab_pin.sym} 220 510 0 1 {name=l82 sig_type=std_logic lab=vss}
N 220 460 240 460 {lab=vss}
C {devices/lab_pin.sym} 240 460 0 0 {name=l83 sig_type=std_logic lab=vss}
T {0.5 uA, no decoupling, so kicks from vcp recover in ns} 250 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=MKCP W=10 L=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 -330 2120 -350 {lab=vdd}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 2080 -300 2060 -300 {lab=vcp}
C {devices/lab_pin.sym} 2060 -300 0 1 {name=l85 sig_type=std_logic lab=vcp}
N 2120 -270 2120 -250 {lab=vdd}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 2120 -300 2140 -300 {lab=vdd}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {0.25 pF against the array kick, more leaves a slow tail} 2150 -320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 300 0 0 {name=MKCN W=10 L=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 270 2120 250 {lab=vss}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l88 sig_type=std_logic lab=vss}
N 2080 300 2060 300 {lab=vcn}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l89 sig_type=std_logic lab=vcn}
N 2120 330 2120 350 {lab=vss}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2120 300 2140 300 {lab=vss}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l91 sig_type=std_logic lab=vss}
T {0.25 pF against the array kick} 2150 280 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -460 0 0 {name=MKBC W=10 L=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2320 -490 2320 -510 {lab=vdd}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 2280 -460 2260 -460 {lab=vbpc}
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l93 sig_type=std_logic lab=vbpc}
N 2320 -430 2320 -410 {lab=vdd}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 2320 -460 2340 -460 {lab=vdd}
C {devices/lab_pin.sym} 2340 -460 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {decouples the bank's line} 2350 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CBS model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 200 170 200 150 {lab=vbs}
C {devices/lab_pin.sym} 200 150 0 1 {name=l96 sig_type=std_logic lab=vbs}
N 200 230 200 250 {lab=vss}
C {devices/lab_pin.sym} 200 250 0 1 {name=l97 sig_type=std_logic lab=vss}
T {2 pF, sink noise off vgp} 250 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -120 0 0 {name=CGN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 2100 -150 2100 -170 {lab=vgn}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l98 sig_type=std_logic lab=vgn}
N 2100 -90 2100 -70 {lab=vss}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l99 sig_type=std_logic lab=vss}
T {2 pF} 2150 -140 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 120 0 0 {name=CGP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 2100 90 2100 70 {lab=vgp}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l100 sig_type=std_logic lab=vgp}
N 2100 150 2100 170 {lab=vss}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l101 sig_type=std_logic lab=vss}
T {2 pF} 2150 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=CGNP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2300 -30 2300 -50 {lab=vgn}
C {devices/lab_pin.sym} 2300 -50 0 1 {name=l102 sig_type=std_logic lab=vgn}
N 2300 30 2300 50 {lab=vgp}
C {devices/lab_pin.sym} 2300 50 0 1 {name=l103 sig_type=std_logic lab=vgp}
T {1 pF, class AB balance} 2350 -20 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CRM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2500 -30 2500 -50 {lab=repm}
C {devices/lab_pin.sym} 2500 -50 0 1 {name=l104 sig_type=std_logic lab=repm}
N 2500 30 2500 50 {lab=vss}
C {devices/lab_pin.sym} 2500 50 0 1 {name=l105 sig_type=std_logic lab=vss}
T {1 pF, the column's decoupling of the shared line} 2550 -20 0 0 0.16 0.16 {}
C {devices/capa.sym} -200 860 0 0 {name=CWibias m=1 value=10f}
N -200 830 -200 810 {lab=ibias}
C {devices/lab_pin.sym} -200 810 0 1 {name=l106 sig_type=std_logic lab=ibias}
N -200 890 -200 910 {lab=vss}
C {devices/lab_pin.sym} -200 910 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 860 0 0 {name=CWvbp m=1 value=20f}
N -80 830 -80 810 {lab=vbp}
C {devices/lab_pin.sym} -80 810 0 1 {name=l108 sig_type=std_logic lab=vbp}
N -80 890 -80 910 {lab=vss}
C {devices/lab_pin.sym} -80 910 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 860 0 0 {name=CWxb1 m=1 value=2f}
N 40 830 40 810 {lab=xb1}
C {devices/lab_pin.sym} 40 810 0 1 {name=l110 sig_type=std_logic lab=xb1}
N 40 890 40 910 {lab=vss}
C {devices/lab_pin.sym} 40 910 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 860 0 0 {name=CWxb2 m=1 value=2f}
N 160 830 160 810 {lab=xb2}
C {devices/lab_pin.sym} 160 810 0 1 {name=l112 sig_type=std_logic lab=xb2}
N 160 890 160 910 {lab=vss}
C {devices/lab_pin.sym} 160 910 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 860 0 0 {name=CWvbs m=1 value=10f}
N 280 830 280 810 {lab=vbs}
C {devices/lab_pin.sym} 280 810 0 1 {name=l114 sig_type=std_logic lab=vbs}
N 280 890 280 910 {lab=vss}
C {devices/lab_pin.sym} 280 910 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 860 0 0 {name=CWvbk m=1 value=5f}
N 400 830 400 810 {lab=vbk}
C {devices/lab_pin.sym} 400 810 0 1 {name=l116 sig_type=std_logic lab=vbk}
N 400 890 400 910 {lab=vss}
C {devices/lab_pin.sym} 400 910 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 860 0 0 {name=CWvgn m=1 value=5f}
N 520 830 520 810 {lab=vgn}
C {devices/lab_pin.sym} 520 810 0 1 {name=l118 sig_type=std_logic lab=vgn}
N 520 890 520 910 {lab=vss}
C {devices/lab_pin.sym} 520 910 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 860 0 0 {name=CWvgp m=1 value=5f}
N 640 830 640 810 {lab=vgp}
C {devices/lab_pin.sym} 640 810 0 1 {name=l120 sig_type=std_logic lab=vgp}
N 640 890 640 910 {lab=vss}
C {devices/lab_pin.sym} 640 910 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 760 860 0 0 {name=CWvcp m=1 value=10f}
N 760 830 760 810 {lab=vcp}
C {devices/lab_pin.sym} 760 810 0 1 {name=l122 sig_type=std_logic lab=vcp}
N 760 890 760 910 {lab=vss}
C {devices/lab_pin.sym} 760 910 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 860 0 0 {name=CWvcn m=1 value=10f}
N 880 830 880 810 {lab=vcn}
C {devices/lab_pin.sym} 880 810 0 1 {name=l124 sig_type=std_logic lab=vcn}
N 880 890 880 910 {lab=vss}
C {devices/lab_pin.sym} 880 910 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 860 0 0 {name=CWvcpi m=1 value=5f}
N 1000 830 1000 810 {lab=vcpi}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l126 sig_type=std_logic lab=vcpi}
N 1000 890 1000 910 {lab=vss}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 860 0 0 {name=CWvcni m=1 value=5f}
N 1120 830 1120 810 {lab=vcni}
C {devices/lab_pin.sym} 1120 810 0 1 {name=l128 sig_type=std_logic lab=vcni}
N 1120 890 1120 910 {lab=vss}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 860 0 0 {name=CWidac m=1 value=5f}
N 1240 830 1240 810 {lab=idac}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l130 sig_type=std_logic lab=idac}
N 1240 890 1240 910 {lab=vss}
C {devices/lab_pin.sym} 1240 910 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 860 0 0 {name=CWicmp m=1 value=5f}
N 1360 830 1360 810 {lab=icmp}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l132 sig_type=std_logic lab=icmp}
N 1360 890 1360 910 {lab=vss}
C {devices/lab_pin.sym} 1360 910 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 860 0 0 {name=CWrepm m=1 value=5f}
N 1480 830 1480 810 {lab=repm}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l134 sig_type=std_logic lab=repm}
N 1480 890 1480 910 {lab=vss}
C {devices/lab_pin.sym} 1480 910 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 860 0 0 {name=CWvbpc m=1 value=10f}
N 1600 830 1600 810 {lab=vbpc}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l136 sig_type=std_logic lab=vbpc}
N 1600 890 1600 910 {lab=vss}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l137 sig_type=std_logic lab=vss}
