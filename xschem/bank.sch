v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -200 -560 0 0 0.35 0.35 {}
T {N REFERENCE AND CASCODE LINE} 400 -560 0 0 0.35 0.35 {}
T {COLUMN CURRENTS} 1300 -560 0 0 0.35 0.35 {}
T {WINDOW POINT} 1700 -560 0 0 0.35 0.35 {}
T {FILTER AND POWER-UP BYPASS} 2300 -560 0 0 0.35 0.35 {}
T {WIRE LOAD} -200 760 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=iref}
N -400 -100 -370 -100 {lab=iref}
C {devices/lab_pin.sym} -370 -100 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/iopin.sym} -400 -400 0 1 {name=p2 lab=vdd}
N -400 -400 -370 -400 {lab=vdd}
C {devices/lab_pin.sym} -370 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 400 0 1 {name=p3 lab=vss}
N -400 400 -370 400 {lab=vss}
C {devices/lab_pin.sym} -370 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1500 200 0 0 {name=p4 lab=ibp[1:64]}
N 1500 200 1470 200 {lab=ibp[1:64]}
C {devices/lab_pin.sym} 1470 200 0 0 {name=l4 sig_type=std_logic lab=ibp[1:64]}
C {devices/iopin.sym} 1000 -100 0 0 {name=p5 lab=vbpc}
N 1000 -100 970 -100 {lab=vbpc}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l5 sig_type=std_logic lab=vbpc}
C {devices/iopin.sym} 3500 -100 0 0 {name=p6 lab=repm}
N 3500 -100 3470 -100 {lab=repm}
C {devices/lab_pin.sym} 3470 -100 0 0 {name=l6 sig_type=std_logic lab=repm}
C {devices/iopin.sym} 3500 100 0 0 {name=p7 lab=repm_sense}
N 3500 100 3470 100 {lab=repm_sense}
C {devices/lab_pin.sym} 3470 100 0 0 {name=l7 sig_type=std_logic lab=repm_sense}
T {WINDOW FOLLOWER} 3000 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 1 {name=MPREF1 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N -20 -490 -20 -510 {lab=vdd}
C {devices/lab_pin.sym} -20 -510 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 20 -460 40 -460 {lab=vbp}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l9 sig_type=std_logic lab=vbp}
N -20 -430 -20 -410 {lab=xs}
C {devices/lab_pin.sym} -20 -410 0 1 {name=l10 sig_type=std_logic lab=xs}
N -20 -460 -40 -460 {lab=vdd}
C {devices/lab_pin.sym} -40 -460 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {stack of two, 17/40 and 680 um2, matches the dark source} 50 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -340 0 1 {name=MPREF2 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N -20 -370 -20 -390 {lab=xs}
C {devices/lab_pin.sym} -20 -390 0 1 {name=l12 sig_type=std_logic lab=xs}
N 20 -340 40 -340 {lab=vbp}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l13 sig_type=std_logic lab=vbp}
N -20 -310 -20 -290 {lab=xr}
C {devices/lab_pin.sym} -20 -290 0 1 {name=l14 sig_type=std_logic lab=xr}
N -20 -340 -40 -340 {lab=vdd}
C {devices/lab_pin.sym} -40 -340 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 0 1 {name=MPREFC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N -20 -250 -20 -270 {lab=xr}
C {devices/lab_pin.sym} -20 -270 0 1 {name=l16 sig_type=std_logic lab=xr}
N 20 -220 40 -220 {lab=vbpc}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l17 sig_type=std_logic lab=vbpc}
N -20 -190 -20 -170 {lab=iref}
C {devices/lab_pin.sym} -20 -170 0 1 {name=l18 sig_type=std_logic lab=iref}
N -20 -220 -40 -220 {lab=vdd}
C {devices/lab_pin.sym} -40 -220 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {cascode as in the dark source} 50 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 160 -120 0 0 {name=RF W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N 160 -150 160 -170 {lab=vbp}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l20 sig_type=std_logic lab=vbp}
N 160 -90 160 -70 {lab=iref}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l21 sig_type=std_logic lab=iref}
N 140 -120 120 -120 {lab=vss}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l22 sig_type=std_logic lab=vss}
T {filters reference noise off the gate line} 210 -140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -460 0 0 {name=MPBN1 W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 420 -490 420 -510 {lab=vdd}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 380 -460 360 -460 {lab=vbp}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l24 sig_type=std_logic lab=vbp}
N 420 -430 420 -410 {lab=xn1}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l25 sig_type=std_logic lab=xn1}
N 420 -460 440 -460 {lab=vdd}
C {devices/lab_pin.sym} 440 -460 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {half the reference} 450 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -340 0 0 {name=MPBN2 W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 420 -370 420 -390 {lab=xn1}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l27 sig_type=std_logic lab=xn1}
N 380 -340 360 -340 {lab=vbp}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l28 sig_type=std_logic lab=vbp}
N 420 -310 420 -290 {lab=vbn}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l29 sig_type=std_logic lab=vbn}
N 420 -340 440 -340 {lab=vdd}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {no cascode on vbpc here, since vbpc needs vbn to start} 450 -360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 460 0 0 {name=MNBN W=9.77 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 420 430 420 410 {lab=vbn}
C {devices/lab_pin.sym} 420 410 0 1 {name=l31 sig_type=std_logic lab=vbn}
N 380 460 360 460 {lab=vbn}
C {devices/lab_pin.sym} 360 460 0 1 {name=l32 sig_type=std_logic lab=vbn}
N 420 490 420 510 {lab=vss}
C {devices/lab_pin.sym} 420 510 0 1 {name=l33 sig_type=std_logic lab=vss}
N 420 460 440 460 {lab=vss}
C {devices/lab_pin.sym} 440 460 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2.5 uA, long against DIBL at the outputs, trimmed for 1.00 uA out} 450 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -460 0 0 {name=MPBC W=1 L=14 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 720 -490 720 -510 {lab=vdd}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 680 -460 660 -460 {lab=vbpc}
C {devices/lab_pin.sym} 660 -460 0 1 {name=l36 sig_type=std_logic lab=vbpc}
N 720 -430 720 -410 {lab=vbpc}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l37 sig_type=std_logic lab=vbpc}
N 720 -460 740 -460 {lab=vdd}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {long for a low cascode gate} 750 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 460 0 0 {name=MNBC W=4.1 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 720 430 720 410 {lab=vbpc}
C {devices/lab_pin.sym} 720 410 0 1 {name=l39 sig_type=std_logic lab=vbpc}
N 680 460 660 460 {lab=vbn}
C {devices/lab_pin.sym} 660 460 0 1 {name=l40 sig_type=std_logic lab=vbn}
N 720 490 720 510 {lab=vss}
C {devices/lab_pin.sym} 720 510 0 1 {name=l41 sig_type=std_logic lab=vss}
N 720 460 740 460 {lab=vss}
C {devices/lab_pin.sym} 740 460 0 0 {name=l42 sig_type=std_logic lab=vss}
T {2.5 uA, L = 8 on the L = 20 line, so its width is trimmed} 750 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 460 0 0 {name=MNO[1:64] W=4 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 1320 430 1320 410 {lab=ibp[1:64]}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l43 sig_type=std_logic lab=ibp[1:64]}
N 1280 460 1260 460 {lab=vbn}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l44 sig_type=std_logic lab=vbn}
N 1320 490 1320 510 {lab=vss}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1320 460 1340 460 {lab=vss}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1 uA into each column's P diode, long, so its mismatch stays small in the untrimmed dark level} 1350 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -460 0 0 {name=MPCNW W=0.85 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 1720 -490 1720 -510 {lab=vdd}
C {devices/lab_pin.sym} 1720 -510 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1680 -460 1660 -460 {lab=vbp}
C {devices/lab_pin.sym} 1660 -460 0 1 {name=l48 sig_type=std_logic lab=vbp}
N 1720 -430 1720 -410 {lab=vcnw}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l49 sig_type=std_logic lab=vcnw}
N 1720 -460 1740 -460 {lab=vdd}
C {devices/lab_pin.sym} 1740 -460 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {0.5 uA} 1750 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 460 0 0 {name=MNCNW W=0.79 L=14 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 1720 430 1720 410 {lab=vcnw}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l51 sig_type=std_logic lab=vcnw}
N 1680 460 1660 460 {lab=vcnw}
C {devices/lab_pin.sym} 1660 460 0 1 {name=l52 sig_type=std_logic lab=vcnw}
N 1720 490 1720 510 {lab=vss}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1720 460 1740 460 {lab=vss}
C {devices/lab_pin.sym} 1740 460 0 0 {name=l54 sig_type=std_logic lab=vss}
T {0.5 uA at the vcn diodes' density, long, so some 30 mV off, which the stack does not feel} 1750 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -460 0 0 {name=MPCPW W=1.6 L=13.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 1920 -490 1920 -510 {lab=vdd}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1880 -460 1860 -460 {lab=vcpw}
C {devices/lab_pin.sym} 1860 -460 0 1 {name=l56 sig_type=std_logic lab=vcpw}
N 1920 -430 1920 -410 {lab=vcpw}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l57 sig_type=std_logic lab=vcpw}
N 1920 -460 1940 -460 {lab=vdd}
C {devices/lab_pin.sym} 1940 -460 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {0.5 uA at the vcp diodes' density, long} 1950 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 460 0 0 {name=MNCPW W=0.81 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 1920 430 1920 410 {lab=vcpw}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l59 sig_type=std_logic lab=vcpw}
N 1880 460 1860 460 {lab=vbn}
C {devices/lab_pin.sym} 1860 460 0 1 {name=l60 sig_type=std_logic lab=vbn}
N 1920 490 1920 510 {lab=vss}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l61 sig_type=std_logic lab=vss}
N 1920 460 1940 460 {lab=vss}
C {devices/lab_pin.sym} 1940 460 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.5 uA, trimmed as MNBC} 1950 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -460 0 0 {name=MPDW W=6.15 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 -490 2120 -510 {lab=vdd}
C {devices/lab_pin.sym} 2120 -510 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2080 -460 2060 -460 {lab=vtop}
C {devices/lab_pin.sym} 2060 -460 0 1 {name=l64 sig_type=std_logic lab=vtop}
N 2120 -430 2120 -410 {lab=xw}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l65 sig_type=std_logic lab=xw}
N 2120 -460 2140 -460 {lab=vdd}
C {devices/lab_pin.sym} 2140 -460 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {P mirror diode replica, half the amplifier's unit at half its current} 2150 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -340 0 0 {name=MPCW W=19.5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 -370 2120 -390 {lab=xw}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l67 sig_type=std_logic lab=xw}
N 2080 -340 2060 -340 {lab=vcpw}
C {devices/lab_pin.sym} 2060 -340 0 1 {name=l68 sig_type=std_logic lab=vcpw}
N 2120 -310 2120 -290 {lab=vtop}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l69 sig_type=std_logic lab=vtop}
N 2120 -340 2140 -340 {lab=vdd}
C {devices/lab_pin.sym} 2140 -340 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2120 -200 0 0 {name=RWP W=1 L=400 model=res_high_po spiceprefix=X mult=1}
N 2120 -230 2120 -250 {lab=vtop}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l71 sig_type=std_logic lab=vtop}
N 2120 -170 2120 -150 {lab=vwin}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l72 sig_type=std_logic lab=vwin}
N 2100 -200 2080 -200 {lab=vss}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l73 sig_type=std_logic lab=vss}
T {window point a little above the middle} 2170 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2120 200 0 0 {name=RWN W=1 L=500 model=res_high_po spiceprefix=X mult=1}
N 2120 170 2120 150 {lab=vwin}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l74 sig_type=std_logic lab=vwin}
N 2120 230 2120 250 {lab=vbot}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l75 sig_type=std_logic lab=vbot}
N 2100 200 2080 200 {lab=vss}
C {devices/lab_pin.sym} 2080 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {with RWP about 2.5 uA at 3.0 V} 2170 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 340 0 0 {name=MNCW W=9 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 310 2120 290 {lab=vbot}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l77 sig_type=std_logic lab=vbot}
N 2080 340 2060 340 {lab=vcnw}
C {devices/lab_pin.sym} 2060 340 0 1 {name=l78 sig_type=std_logic lab=vcnw}
N 2120 370 2120 390 {lab=xwn}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l79 sig_type=std_logic lab=xwn}
N 2120 340 2140 340 {lab=vss}
C {devices/lab_pin.sym} 2140 340 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 460 0 0 {name=MNDW W=2.7 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 2120 430 2120 410 {lab=xwn}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l81 sig_type=std_logic lab=xwn}
N 2080 460 2060 460 {lab=vbot}
C {devices/lab_pin.sym} 2060 460 0 1 {name=l82 sig_type=std_logic lab=vbot}
N 2120 490 2120 510 {lab=vss}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2120 460 2140 460 {lab=vss}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l84 sig_type=std_logic lab=vss}
T {N mirror diode replica, half the amplifier's unit} 2150 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -100 0 0 {name=RFW W=0.35 L=3000 model=res_high_po spiceprefix=X mult=1}
N 2400 -130 2400 -150 {lab=vwin}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l85 sig_type=std_logic lab=vwin}
N 2400 -70 2400 -50 {lab=vmw}
C {devices/lab_pin.sym} 2400 -50 0 1 {name=l86 sig_type=std_logic lab=vmw}
N 2380 -100 2360 -100 {lab=vss}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l87 sig_type=std_logic lab=vss}
T {3.2 MOhm, with CFW a pole near 10 kHz} 2450 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CFW model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 2400 170 2400 150 {lab=vmw}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l88 sig_type=std_logic lab=vmw}
N 2400 230 2400 250 {lab=vss}
C {devices/lab_pin.sym} 2400 250 0 1 {name=l89 sig_type=std_logic lab=vss}
T {5 pF} 2450 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -220 0 0 {name=MNBY W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 2620 -250 2620 -270 {lab=vwin}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l90 sig_type=std_logic lab=vwin}
N 2580 -220 2560 -220 {lab=bypass}
C {devices/lab_pin.sym} 2560 -220 0 1 {name=l91 sig_type=std_logic lab=bypass}
N 2620 -190 2620 -170 {lab=vmw}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l92 sig_type=std_logic lab=vmw}
N 2620 -220 2640 -220 {lab=vss}
C {devices/lab_pin.sym} 2640 -220 0 0 {name=l93 sig_type=std_logic lab=vss}
T {shorts RFW until the bank has run a few us} 2650 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -100 0 0 {name=MPBY W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2620 -130 2620 -150 {lab=vwin}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l94 sig_type=std_logic lab=vwin}
N 2580 -100 2560 -100 {lab=ready}
C {devices/lab_pin.sym} 2560 -100 0 1 {name=l95 sig_type=std_logic lab=ready}
N 2620 -70 2620 -50 {lab=vmw}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l96 sig_type=std_logic lab=vmw}
N 2620 -100 2640 -100 {lab=vdd}
C {devices/lab_pin.sym} 2640 -100 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -460 0 0 {name=MPRD1 W=0.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2620 -490 2620 -510 {lab=vdd}
C {devices/lab_pin.sym} 2620 -510 0 1 {name=l98 sig_type=std_logic lab=vdd}
N 2580 -460 2560 -460 {lab=vbp}
C {devices/lab_pin.sym} 2560 -460 0 1 {name=l99 sig_type=std_logic lab=vbp}
N 2620 -430 2620 -410 {lab=xrd}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l100 sig_type=std_logic lab=xrd}
N 2620 -460 2640 -460 {lab=vdd}
C {devices/lab_pin.sym} 2640 -460 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {stack of two, about 0.15 uA into CRD, so the bypass opens 10 to 30 us after the reference is up} 2650 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -340 0 0 {name=MPRD2 W=0.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2620 -370 2620 -390 {lab=xrd}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l102 sig_type=std_logic lab=xrd}
N 2580 -340 2560 -340 {lab=vbp}
C {devices/lab_pin.sym} 2560 -340 0 1 {name=l103 sig_type=std_logic lab=vbp}
N 2620 -310 2620 -290 {lab=ready}
C {devices/lab_pin.sym} 2620 -290 0 1 {name=l104 sig_type=std_logic lab=ready}
N 2620 -340 2640 -340 {lab=vdd}
C {devices/lab_pin.sym} 2640 -340 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CRD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 2600 370 2600 350 {lab=ready}
C {devices/lab_pin.sym} 2600 350 0 1 {name=l106 sig_type=std_logic lab=ready}
N 2600 430 2600 450 {lab=vss}
C {devices/lab_pin.sym} 2600 450 0 1 {name=l107 sig_type=std_logic lab=vss}
T {2 pF, MIM so that the delay holds at low voltage} 2650 380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -460 0 0 {name=MPIV W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 2820 -490 2820 -510 {lab=vdd}
C {devices/lab_pin.sym} 2820 -510 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 2780 -460 2760 -460 {lab=ready}
C {devices/lab_pin.sym} 2760 -460 0 1 {name=l109 sig_type=std_logic lab=ready}
N 2820 -430 2820 -410 {lab=bypass}
C {devices/lab_pin.sym} 2820 -410 0 1 {name=l110 sig_type=std_logic lab=bypass}
N 2820 -460 2840 -460 {lab=vdd}
C {devices/lab_pin.sym} 2840 -460 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 460 0 0 {name=MNIV W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 2820 430 2820 410 {lab=bypass}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l112 sig_type=std_logic lab=bypass}
N 2780 460 2760 460 {lab=ready}
C {devices/lab_pin.sym} 2760 460 0 1 {name=l113 sig_type=std_logic lab=ready}
N 2820 490 2820 510 {lab=vss}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l114 sig_type=std_logic lab=vss}
N 2820 460 2840 460 {lab=vss}
C {devices/lab_pin.sym} 2840 460 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -460 0 1 {name=MOLA W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 3080 -490 3080 -510 {lab=vdd}
C {devices/lab_pin.sym} 3080 -510 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 3120 -460 3140 -460 {lab=oa}
C {devices/lab_pin.sym} 3140 -460 0 0 {name=l117 sig_type=std_logic lab=oa}
N 3080 -430 3080 -410 {lab=oa}
C {devices/lab_pin.sym} 3080 -410 0 1 {name=l118 sig_type=std_logic lab=oa}
N 3080 -460 3060 -460 {lab=vdd}
C {devices/lab_pin.sym} 3060 -460 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {mirror load} 3150 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -460 0 0 {name=MOLB W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 3320 -490 3320 -510 {lab=vdd}
C {devices/lab_pin.sym} 3320 -510 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 3280 -460 3260 -460 {lab=oa}
C {devices/lab_pin.sym} 3260 -460 0 1 {name=l121 sig_type=std_logic lab=oa}
N 3320 -430 3320 -410 {lab=repm}
C {devices/lab_pin.sym} 3320 -410 0 1 {name=l122 sig_type=std_logic lab=repm}
N 3320 -460 3340 -460 {lab=vdd}
C {devices/lab_pin.sym} 3340 -460 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 200 0 0 {name=MOA W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 3120 170 3120 150 {lab=oa}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l124 sig_type=std_logic lab=oa}
N 3080 200 3060 200 {lab=vmw}
C {devices/lab_pin.sym} 3060 200 0 1 {name=l125 sig_type=std_logic lab=vmw}
N 3120 230 3120 250 {lab=otail}
C {devices/lab_pin.sym} 3120 250 0 1 {name=l126 sig_type=std_logic lab=otail}
N 3120 200 3140 200 {lab=vss}
C {devices/lab_pin.sym} 3140 200 0 0 {name=l127 sig_type=std_logic lab=vss}
T {filtered window point in} 3150 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 200 0 1 {name=MOB W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 3280 170 3280 150 {lab=repm}
C {devices/lab_pin.sym} 3280 150 0 1 {name=l128 sig_type=std_logic lab=repm}
N 3320 200 3340 200 {lab=repm_sense}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l129 sig_type=std_logic lab=repm_sense}
N 3280 230 3280 250 {lab=otail}
C {devices/lab_pin.sym} 3280 250 0 1 {name=l130 sig_type=std_logic lab=otail}
N 3280 200 3260 200 {lab=vss}
C {devices/lab_pin.sym} 3260 200 0 1 {name=l131 sig_type=std_logic lab=vss}
T {replica common node of every column} 3350 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 460 0 0 {name=MOT W=22 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
N 3220 430 3220 410 {lab=otail}
C {devices/lab_pin.sym} 3220 410 0 1 {name=l132 sig_type=std_logic lab=otail}
N 3180 460 3160 460 {lab=vbn}
C {devices/lab_pin.sym} 3160 460 0 1 {name=l133 sig_type=std_logic lab=vbn}
N 3220 490 3220 510 {lab=vss}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l134 sig_type=std_logic lab=vss}
N 3220 460 3240 460 {lab=vss}
C {devices/lab_pin.sym} 3240 460 0 0 {name=l135 sig_type=std_logic lab=vss}
T {14 uA tail, trimmed as MNBC} 3250 440 0 0 0.16 0.16 {}
C {devices/capa.sym} -200 860 0 0 {name=CWiref m=1 value=10f}
N -200 830 -200 810 {lab=iref}
C {devices/lab_pin.sym} -200 810 0 1 {name=l136 sig_type=std_logic lab=iref}
N -200 890 -200 910 {lab=vss}
C {devices/lab_pin.sym} -200 910 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 860 0 0 {name=CWvbp m=1 value=30f}
N -80 830 -80 810 {lab=vbp}
C {devices/lab_pin.sym} -80 810 0 1 {name=l138 sig_type=std_logic lab=vbp}
N -80 890 -80 910 {lab=vss}
C {devices/lab_pin.sym} -80 910 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 860 0 0 {name=CWvbpc m=1 value=20f}
N 40 830 40 810 {lab=vbpc}
C {devices/lab_pin.sym} 40 810 0 1 {name=l140 sig_type=std_logic lab=vbpc}
N 40 890 40 910 {lab=vss}
C {devices/lab_pin.sym} 40 910 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 860 0 0 {name=CWxr m=1 value=2f}
N 160 830 160 810 {lab=xr}
C {devices/lab_pin.sym} 160 810 0 1 {name=l142 sig_type=std_logic lab=xr}
N 160 890 160 910 {lab=vss}
C {devices/lab_pin.sym} 160 910 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 860 0 0 {name=CWxs m=1 value=2f}
N 280 830 280 810 {lab=xs}
C {devices/lab_pin.sym} 280 810 0 1 {name=l144 sig_type=std_logic lab=xs}
N 280 890 280 910 {lab=vss}
C {devices/lab_pin.sym} 280 910 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 860 0 0 {name=CWvbn m=1 value=20f}
N 400 830 400 810 {lab=vbn}
C {devices/lab_pin.sym} 400 810 0 1 {name=l146 sig_type=std_logic lab=vbn}
N 400 890 400 910 {lab=vss}
C {devices/lab_pin.sym} 400 910 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 860 0 0 {name=CWvcnw m=1 value=5f}
N 520 830 520 810 {lab=vcnw}
C {devices/lab_pin.sym} 520 810 0 1 {name=l148 sig_type=std_logic lab=vcnw}
N 520 890 520 910 {lab=vss}
C {devices/lab_pin.sym} 520 910 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 860 0 0 {name=CWvcpw m=1 value=5f}
N 640 830 640 810 {lab=vcpw}
C {devices/lab_pin.sym} 640 810 0 1 {name=l150 sig_type=std_logic lab=vcpw}
N 640 890 640 910 {lab=vss}
C {devices/lab_pin.sym} 640 910 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/capa.sym} 760 860 0 0 {name=CWvtop m=1 value=5f}
N 760 830 760 810 {lab=vtop}
C {devices/lab_pin.sym} 760 810 0 1 {name=l152 sig_type=std_logic lab=vtop}
N 760 890 760 910 {lab=vss}
C {devices/lab_pin.sym} 760 910 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 860 0 0 {name=CWvwin m=1 value=5f}
N 880 830 880 810 {lab=vwin}
C {devices/lab_pin.sym} 880 810 0 1 {name=l154 sig_type=std_logic lab=vwin}
N 880 890 880 910 {lab=vss}
C {devices/lab_pin.sym} 880 910 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 860 0 0 {name=CWvmw m=1 value=10f}
N 1000 830 1000 810 {lab=vmw}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l156 sig_type=std_logic lab=vmw}
N 1000 890 1000 910 {lab=vss}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 860 0 0 {name=CWvbot m=1 value=5f}
N 1120 830 1120 810 {lab=vbot}
C {devices/lab_pin.sym} 1120 810 0 1 {name=l158 sig_type=std_logic lab=vbot}
N 1120 890 1120 910 {lab=vss}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 860 0 0 {name=CWready m=1 value=3f}
N 1240 830 1240 810 {lab=ready}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l160 sig_type=std_logic lab=ready}
N 1240 890 1240 910 {lab=vss}
C {devices/lab_pin.sym} 1240 910 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 860 0 0 {name=CWbypass m=1 value=3f}
N 1360 830 1360 810 {lab=bypass}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l162 sig_type=std_logic lab=bypass}
N 1360 890 1360 910 {lab=vss}
C {devices/lab_pin.sym} 1360 910 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 860 0 0 {name=CWotail m=1 value=2f}
N 1480 830 1480 810 {lab=otail}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l164 sig_type=std_logic lab=otail}
N 1480 890 1480 910 {lab=vss}
C {devices/lab_pin.sym} 1480 910 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 860 0 0 {name=CWoa m=1 value=2f}
N 1600 830 1600 810 {lab=oa}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l166 sig_type=std_logic lab=oa}
N 1600 890 1600 910 {lab=vss}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1720 860 0 0 {name=CWrepm m=1 value=50f}
N 1720 830 1720 810 {lab=repm}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l168 sig_type=std_logic lab=repm}
N 1720 890 1720 910 {lab=vss}
C {devices/lab_pin.sym} 1720 910 0 1 {name=l169 sig_type=std_logic lab=vss}
