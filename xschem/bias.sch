v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/bias.tcl, edit the table there} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPREF1 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stack of two, 17/40 and 680 um2, matches the dark source} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPREF2 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPREFC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {cascode as in the dark source} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RF W=1 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {filters reference noise off the gate line} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPBC W=1 L=14 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {long for a low cascode gate, the stacks need 0.6 V} 830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MNBC W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {copy of the sink reference, 2.5 uA} 1030 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPBN W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 160 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {half current} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MNBN W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 190 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sink reference, 2.5 uA} 230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MPCN W=34 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 190 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 160 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {about 20 uA, a low impedance for the kicked array line} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=MNCN1 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l36 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 190 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l39 sig_type=std_logic lab=vss}
T {unit at 4x density, VGS of the cascode plus unit margin} 630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 160 0 0 {name=MNCN2 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l40 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l43 sig_type=std_logic lab=vss}
T {eight copies of MNCNI, since a narrow device shifts VT} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 160 0 0 {name=MNCN3 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l44 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=MNCN4 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l48 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l49 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 160 0 0 {name=MNCN5 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l53 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=MNCN6 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l56 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l57 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 160 0 0 {name=MNCN7 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l60 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l61 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MNCN8 W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l64 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 320 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MKCN W=20 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 320 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 350 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l71 sig_type=std_logic lab=vss}
T {bypass, about 1 pF against the array kick} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MNCP W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l72 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 380 320 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l75 sig_type=std_logic lab=vss}
T {20 uA, a low impedance for the kicked array line} 430 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 320 0 0 {name=MPCP1 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 320 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 620 350 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 620 320 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {unit at 4x density, VSG of the cascode plus unit margin} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 320 0 0 {name=MPCP2 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 290 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 320 0 0 {name=l81 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 350 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 320 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {eight copies of MPCPI} 830 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 320 0 0 {name=MPCP3 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 320 0 0 {name=l85 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 320 0 0 {name=MPCP4 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l89 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 320 0 0 {name=MPCP5 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l93 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l94 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 320 0 0 {name=MPCP6 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l97 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l98 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 320 0 0 {name=MPCP7 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l101 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l102 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPCP8 W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l105 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 510 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=MKCP W=20 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l109 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 510 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 480 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {bypass, about 1 pF against the array kick} 230 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MPCNI W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l113 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 510 0 0 {name=l114 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 420 480 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {half current} 430 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 480 0 0 {name=MNCNI W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l116 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 580 480 0 0 {name=l117 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 620 510 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 480 0 0 {name=l119 sig_type=std_logic lab=vss}
T {copy of MNCN at its density, for the input-side cascode} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 480 0 0 {name=MPCPI W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 450 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 480 0 0 {name=l121 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 820 510 0 0 {name=l122 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 820 480 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {copy of MPCP at its density, for the input-side cascode} 830 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 480 0 0 {name=MNCPI W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l124 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 980 480 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l127 sig_type=std_logic lab=vss}
T {copy of the sink reference, 2.5 uA} 1030 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=MPREP W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l129 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 670 0 0 {name=l130 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 20 640 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {replica current, half the stack width} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 640 0 0 {name=MNDAC W=2.1 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l132 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 180 640 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 670 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l135 sig_type=std_logic lab=vss}
T {1 uA} 230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MNCMP W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l136 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 380 640 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 670 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l139 sig_type=std_logic lab=vss}
T {2 uA} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 640 0 0 {name=MPSR W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 640 0 0 {name=l141 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 670 0 0 {name=l142 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 620 640 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {2.5 uA for the vgp sink reference} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 640 0 0 {name=MNSR W=20 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 610 0 0 {name=l144 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 780 640 0 0 {name=l145 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 820 670 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l147 sig_type=std_logic lab=vss}
T {weak inversion, so vgp may sit near 0.1 V} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 640 0 0 {name=MNSINK W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l148 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 980 640 0 0 {name=l149 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l151 sig_type=std_logic lab=vss}
T {5 uA out of vgp at the density of MNSR} 1030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPDW W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l153 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 20 830 0 0 {name=l154 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 20 800 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {P mirror diode replica} 30 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 800 0 0 {name=MPCW W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l156 sig_type=std_logic lab=xw}
C {devices/lab_pin.sym} 180 800 0 0 {name=l157 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 220 830 0 0 {name=l158 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 220 800 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {with its cascode} 230 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RWP W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l160 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 400 830 0 0 {name=l161 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 380 800 0 0 {name=l162 sig_type=std_logic lab=vss}
T {window point a little above the middle, for vgp} 430 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RWN W=1 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l163 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 600 830 0 0 {name=l164 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 580 800 0 0 {name=l165 sig_type=std_logic lab=vss}
T {with RWP about 5 uA at 3.0 V} 630 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MNCW W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l166 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 780 800 0 0 {name=l167 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 820 830 0 0 {name=l168 sig_type=std_logic lab=xwn}
C {devices/lab_pin.sym} 820 800 0 0 {name=l169 sig_type=std_logic lab=vss}
T {N mirror diode replica with its cascode} 830 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MNDW W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l170 sig_type=std_logic lab=xwn}
C {devices/lab_pin.sym} 980 800 0 0 {name=l171 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l173 sig_type=std_logic lab=vss}
T {N mirror diode replica} 1030 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MOT W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l174 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} -20 960 0 0 {name=l175 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l177 sig_type=std_logic lab=vss}
T {20 uA tail, fast against the gate-line capacitors} 30 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 960 0 0 {name=MOA W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l178 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 180 960 0 0 {name=l179 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 220 990 0 0 {name=l180 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 220 960 0 0 {name=l181 sig_type=std_logic lab=vss}
T {window point in} 230 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 960 0 0 {name=MOB W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l182 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 380 960 0 0 {name=l183 sig_type=std_logic lab=repm_sense}
C {devices/lab_pin.sym} 420 990 0 0 {name=l184 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 420 960 0 0 {name=l185 sig_type=std_logic lab=vss}
T {replica common node, sensed at the amplifier} 430 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 960 0 0 {name=MOLA W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 960 0 0 {name=l187 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 620 990 0 0 {name=l188 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 620 960 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {mirror load} 630 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 960 0 0 {name=MOLB W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 960 0 0 {name=l191 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 990 0 0 {name=l192 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 820 960 0 0 {name=l193 sig_type=std_logic lab=vdd}
T {mirror load} 830 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 960 0 0 {name=CGN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l194 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1000 990 0 0 {name=l195 sig_type=std_logic lab=vss}
T {2 pF, keeps replica and sink noise off the input gates} 1030 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 960 0 0 {name=CGP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l196 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l197 sig_type=std_logic lab=vss}
T {2 pF, as CGN} 1230 910 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1120 0 0 {name=CWiref m=1 value=10f}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l198 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1120 0 0 {name=CWvbp m=1 value=30f}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l200 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1120 0 0 {name=CWvbpc m=1 value=20f}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l202 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1120 0 0 {name=CWxr m=1 value=2f}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l204 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1120 0 0 {name=CWxs m=1 value=2f}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l206 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1120 0 0 {name=CWvbn m=1 value=10f}
C {devices/lab_pin.sym} 1000 1090 0 0 {name=l208 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 1150 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1120 0 0 {name=CWvcn m=1 value=20f}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l210 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1120 0 0 {name=CWvcp m=1 value=20f}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l212 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1400 1150 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1120 0 0 {name=CWvcpi m=1 value=10f}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l214 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 1600 1150 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1120 0 0 {name=CWvcni m=1 value=10f}
C {devices/lab_pin.sym} 1800 1090 0 0 {name=l216 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1280 0 0 {name=CWirep m=1 value=10f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l218 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1280 0 0 {name=CWidac m=1 value=10f}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l220 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1280 0 0 {name=CWicmp m=1 value=10f}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l222 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1280 0 0 {name=CWisink m=1 value=5f}
C {devices/lab_pin.sym} 600 1250 0 0 {name=l224 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1280 0 0 {name=CWvbs m=1 value=3f}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l226 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1280 0 0 {name=CWrepm m=1 value=10f}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l228 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 1000 1310 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1280 0 0 {name=CWvtop m=1 value=5f}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l230 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1200 1310 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1280 0 0 {name=CWvmw m=1 value=5f}
C {devices/lab_pin.sym} 1400 1250 0 0 {name=l232 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 1400 1310 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1280 0 0 {name=CWvbot m=1 value=5f}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l234 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 1600 1310 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1280 0 0 {name=CWotail m=1 value=2f}
C {devices/lab_pin.sym} 1800 1250 0 0 {name=l236 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1800 1310 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1440 0 0 {name=CWoa m=1 value=2f}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l238 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vbpc}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=irep}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=isink}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=repm}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=repm_sense}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=vcn}
C {devices/iopin.sym} -400 0 0 0 {name=p10 lab=vcpi}
C {devices/iopin.sym} -400 20 0 0 {name=p11 lab=vcni}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=idac}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=icmp}
C {devices/iopin.sym} -400 80 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p15 lab=vss}
