v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/bias.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPREF W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {strong inversion, matches the dark source} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPREFC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode as in the dark source} 230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RF W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {filters reference noise off the gate line} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPBC W=1.5 L=9 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {long for a low cascode gate} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNBC W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {copy of the sink reference, 2.5 uA} 830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPBN W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 160 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {half current} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MNBN W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sink reference, 2.5 uA} 230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MPCN W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 160 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 190 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 160 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {half current} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=MNCN W=1 L=6 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l32 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 580 160 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 190 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l35 sig_type=std_logic lab=vss}
T {VGS of the cascode plus unit margin} 630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 160 0 0 {name=MPCP W=2 L=5.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 190 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 160 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {VSG of the cascode plus unit margin} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 160 0 0 {name=MNCP W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 980 160 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l43 sig_type=std_logic lab=vss}
T {copy of the sink reference, 2.5 uA} 1030 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPREP W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l46 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 20 320 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {replica current} 30 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MNDAC W=2.1 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l48 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 180 320 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 350 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1 uA} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MNCMP W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l52 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 380 320 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 350 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l55 sig_type=std_logic lab=vss}
T {2 uA} 430 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 320 0 0 {name=MNSINK W=10 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l56 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 580 320 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 350 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 320 0 0 {name=l59 sig_type=std_logic lab=vss}
T {replica current out of vgp} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPDW W=11 L=2.4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l61 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 20 510 0 0 {name=l62 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 20 480 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {P mirror diode replica} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=MPCW W=13 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l64 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 180 480 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 510 0 0 {name=l66 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 220 480 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {with its cascode} 230 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=RWP W=1 L=225 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 450 0 0 {name=l68 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 400 510 0 0 {name=l69 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 380 480 0 0 {name=l70 sig_type=std_logic lab=vss}
T {midpoint of the window} 430 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 480 0 0 {name=RWN W=1 L=225 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 450 0 0 {name=l71 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 600 510 0 0 {name=l72 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 580 480 0 0 {name=l73 sig_type=std_logic lab=vss}
T {equal to RWP} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MNCW W=6 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 450 0 0 {name=l74 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 780 480 0 0 {name=l75 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 510 0 0 {name=l76 sig_type=std_logic lab=xwn}
C {devices/lab_pin.sym} 820 480 0 0 {name=l77 sig_type=std_logic lab=vss}
T {N mirror diode replica with its cascode} 830 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 480 0 0 {name=MNDW W=4.8 L=2.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l78 sig_type=std_logic lab=xwn}
C {devices/lab_pin.sym} 980 480 0 0 {name=l79 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l81 sig_type=std_logic lab=vss}
T {N mirror diode replica} 1030 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MOT W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l82 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} -20 640 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 670 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l85 sig_type=std_logic lab=vss}
T {2.5 uA tail} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 640 0 0 {name=MOA W=10 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l86 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 180 640 0 0 {name=l87 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 220 670 0 0 {name=l88 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 220 640 0 0 {name=l89 sig_type=std_logic lab=vss}
T {window midpoint in} 230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MOB W=10 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l90 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 380 640 0 0 {name=l91 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 420 670 0 0 {name=l92 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 420 640 0 0 {name=l93 sig_type=std_logic lab=vss}
T {replica common node fed back} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 640 0 0 {name=MOLA W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 640 0 0 {name=l95 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 620 670 0 0 {name=l96 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 620 640 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {mirror load} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 640 0 0 {name=MOLB W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 610 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 640 0 0 {name=l99 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 670 0 0 {name=l100 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 820 640 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {mirror load} 830 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CWiref m=1 value=10f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l102 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=CWvbp m=1 value=30f}
C {devices/lab_pin.sym} 200 770 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 830 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=CWvbpc m=1 value=20f}
C {devices/lab_pin.sym} 400 770 0 0 {name=l106 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 400 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CWxr m=1 value=2f}
C {devices/lab_pin.sym} 600 770 0 0 {name=l108 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 600 830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=CWvbn m=1 value=10f}
C {devices/lab_pin.sym} 800 770 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=CWvcn m=1 value=20f}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l112 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=CWvcp m=1 value=20f}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=CWirep m=1 value=10f}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l116 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 800 0 0 {name=CWidac m=1 value=10f}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l118 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 800 0 0 {name=CWicmp m=1 value=10f}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l120 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 960 0 0 {name=CWisink m=1 value=5f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l122 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 0 990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 960 0 0 {name=CWrepm m=1 value=10f}
C {devices/lab_pin.sym} 200 930 0 0 {name=l124 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 200 990 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 960 0 0 {name=CWvtop m=1 value=5f}
C {devices/lab_pin.sym} 400 930 0 0 {name=l126 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 400 990 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 960 0 0 {name=CWvmw m=1 value=5f}
C {devices/lab_pin.sym} 600 930 0 0 {name=l128 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 600 990 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 960 0 0 {name=CWvbot m=1 value=5f}
C {devices/lab_pin.sym} 800 930 0 0 {name=l130 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 800 990 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 960 0 0 {name=CWotail m=1 value=2f}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l132 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1000 990 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 960 0 0 {name=CWoa m=1 value=2f}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l134 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vbpc}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=irep}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=isink}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=repm}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vcp}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=vcn}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=idac}
C {devices/iopin.sym} -400 0 0 0 {name=p10 lab=icmp}
C {devices/iopin.sym} -400 20 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vss}
