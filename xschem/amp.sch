v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/amp.tcl, edit the table there} 0 -130 0 0 0.2 0.2 {}
T {wire loads and well capacitance come from the extracted layout} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNI W=45 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=col}
T {near weak inversion for gm, p-well on col} 30 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MPCI W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {input-side cascode as in the array, on its own gate line} 230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPD W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vddi}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {unit near gm/Id 8, 33 um2 for matching, source on its own pin} 430 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RP W=1 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {compensation, see notes} 630 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MPU1 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 sig_type=std_logic lab=yp1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {unit} 30 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=MPU2 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 160 0 0 {name=l21 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 190 0 0 {name=l22 sig_type=std_logic lab=yp2}
C {devices/lab_pin.sym} 220 160 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MPU3 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 160 0 0 {name=l25 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 190 0 0 {name=l26 sig_type=std_logic lab=yp3}
C {devices/lab_pin.sym} 420 160 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 0 0 {name=MPU4 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 160 0 0 {name=l29 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 190 0 0 {name=l30 sig_type=std_logic lab=yp4}
C {devices/lab_pin.sym} 620 160 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 160 0 0 {name=MPU5 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l33 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 820 190 0 0 {name=l34 sig_type=std_logic lab=yp5}
C {devices/lab_pin.sym} 820 160 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 160 0 0 {name=MPU6 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 160 0 0 {name=l37 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l38 sig_type=std_logic lab=yp6}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MPU7 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l42 sig_type=std_logic lab=yp7}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 160 0 0 {name=MPU8 W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l46 sig_type=std_logic lab=yp8}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPC1 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l48 sig_type=std_logic lab=yp1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 320 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {unit cascode} 30 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 320 0 0 {name=MPC2 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l52 sig_type=std_logic lab=yp2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 350 0 0 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 320 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 320 0 0 {name=MPC3 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l56 sig_type=std_logic lab=yp3}
C {devices/lab_pin.sym} 380 320 0 0 {name=l57 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 350 0 0 {name=l58 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 320 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 320 0 0 {name=MPC4 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l60 sig_type=std_logic lab=yp4}
C {devices/lab_pin.sym} 580 320 0 0 {name=l61 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 620 350 0 0 {name=l62 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 320 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 320 0 0 {name=MPC5 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 290 0 0 {name=l64 sig_type=std_logic lab=yp5}
C {devices/lab_pin.sym} 780 320 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 350 0 0 {name=l66 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 320 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 320 0 0 {name=MPC6 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l68 sig_type=std_logic lab=yp6}
C {devices/lab_pin.sym} 980 320 0 0 {name=l69 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 320 0 0 {name=MPC7 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l72 sig_type=std_logic lab=yp7}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l74 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 320 0 0 {name=MPC8 W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l76 sig_type=std_logic lab=yp8}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l78 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPI W=75 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l80 sig_type=std_logic lab=col}
C {devices/lab_pin.sym} -20 480 0 0 {name=l81 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 510 0 0 {name=l82 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 480 0 0 {name=l83 sig_type=std_logic lab=col}
T {near weak inversion for gm, n-well on col} 30 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=MNCI W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l84 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 480 0 0 {name=l85 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 220 510 0 0 {name=l86 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 480 0 0 {name=l87 sig_type=std_logic lab=vss}
T {input-side cascode as in the array, on its own gate line} 230 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MND W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l88 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 480 0 0 {name=l89 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 510 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l91 sig_type=std_logic lab=vss}
T {unit near gm/Id 8, 15 um2 for matching} 430 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 480 0 0 {name=RN W=1 L=330 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 450 0 0 {name=l92 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 600 510 0 0 {name=l93 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 580 480 0 0 {name=l94 sig_type=std_logic lab=vss}
T {compensation, see notes} 630 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MNU1 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l95 sig_type=std_logic lab=yn1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l96 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 670 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l98 sig_type=std_logic lab=vss}
T {unit} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 640 0 0 {name=MNU2 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l99 sig_type=std_logic lab=yn2}
C {devices/lab_pin.sym} 180 640 0 0 {name=l100 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 670 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MNU3 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l103 sig_type=std_logic lab=yn3}
C {devices/lab_pin.sym} 380 640 0 0 {name=l104 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 670 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 640 0 0 {name=MNU4 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l107 sig_type=std_logic lab=yn4}
C {devices/lab_pin.sym} 580 640 0 0 {name=l108 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 670 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 640 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 640 0 0 {name=MNU5 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 610 0 0 {name=l111 sig_type=std_logic lab=yn5}
C {devices/lab_pin.sym} 780 640 0 0 {name=l112 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 670 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 640 0 0 {name=MNU6 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l115 sig_type=std_logic lab=yn6}
C {devices/lab_pin.sym} 980 640 0 0 {name=l116 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 640 0 0 {name=MNU7 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l119 sig_type=std_logic lab=yn7}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l120 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 640 0 0 {name=MNU8 W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l123 sig_type=std_logic lab=yn8}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l124 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNC1 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l127 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l128 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l129 sig_type=std_logic lab=yn1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {unit cascode} 30 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MNC2 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l131 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 800 0 0 {name=l132 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 830 0 0 {name=l133 sig_type=std_logic lab=yn2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MNC3 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l135 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 800 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l137 sig_type=std_logic lab=yn3}
C {devices/lab_pin.sym} 420 800 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MNC4 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l139 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 800 0 0 {name=l140 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 830 0 0 {name=l141 sig_type=std_logic lab=yn4}
C {devices/lab_pin.sym} 620 800 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MNC5 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l143 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 800 0 0 {name=l144 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l145 sig_type=std_logic lab=yn5}
C {devices/lab_pin.sym} 820 800 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MNC6 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l147 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 800 0 0 {name=l148 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l149 sig_type=std_logic lab=yn6}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MNC7 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l151 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l152 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l153 sig_type=std_logic lab=yn7}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 800 0 0 {name=MNC8 W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l155 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l156 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l157 sig_type=std_logic lab=yn8}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=MNR W=45 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l159 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l160 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l161 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 20 960 0 0 {name=l162 sig_type=std_logic lab=repm}
T {replica of MNI} 30 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 960 0 0 {name=MPR W=75 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l163 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 180 960 0 0 {name=l164 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 220 990 0 0 {name=l165 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 220 960 0 0 {name=l166 sig_type=std_logic lab=repm}
T {replica of MPI} 230 910 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vgn}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vgp}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=repm}
C {devices/iopin.sym} -400 -80 0 0 {name=p6 lab=vcp}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vcn}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=vcpi}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=vcni}
C {devices/iopin.sym} -400 0 0 0 {name=p10 lab=vddi}
C {devices/iopin.sym} -400 20 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p12 lab=vss}
