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
C {devices/capa.sym} 0 480 0 0 {name=CWiref m=1 value=10f}
C {devices/lab_pin.sym} 0 450 0 0 {name=l56 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 510 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 480 0 0 {name=CWvbp m=1 value=30f}
C {devices/lab_pin.sym} 200 450 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 510 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 480 0 0 {name=CWvbpc m=1 value=20f}
C {devices/lab_pin.sym} 400 450 0 0 {name=l60 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 400 510 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 480 0 0 {name=CWxr m=1 value=2f}
C {devices/lab_pin.sym} 600 450 0 0 {name=l62 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 600 510 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 480 0 0 {name=CWvbn m=1 value=10f}
C {devices/lab_pin.sym} 800 450 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 510 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 480 0 0 {name=CWvcn m=1 value=20f}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 480 0 0 {name=CWvcp m=1 value=20f}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l68 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 480 0 0 {name=CWirep m=1 value=10f}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l70 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 480 0 0 {name=CWidac m=1 value=10f}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l72 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 480 0 0 {name=CWicmp m=1 value=10f}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l74 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vbpc}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=irep}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=vcp}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=vcn}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=idac}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=icmp}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p10 lab=vss}
