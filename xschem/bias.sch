v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -100 -520 0 0 0.35 0.35 {}
T {SINK REFERENCE AND CASCODE GATES} 300 -520 0 0 0.35 0.35 {}
T {BRANCH CURRENTS} 1840 -520 0 0 0.35 0.35 {}
T {COLUMN WINDOW} 2820 -520 0 0 0.35 0.35 {}
T {WINDOW FOLLOWER} 3080 -520 0 0 0.35 0.35 {}
T {WIRE LOAD} -100 500 0 0 0.35 0.35 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 240 -150 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} 680 0 0 0 {name=p3 lab=vbpc}
C {devices/iopin.sym} 1980 0 0 0 {name=p4 lab=irep}
C {devices/iopin.sym} 2720 0 0 0 {name=p5 lab=isink}
C {devices/iopin.sym} 3400 0 0 0 {name=p6 lab=repm}
C {devices/iopin.sym} 3400 200 0 0 {name=p7 lab=repm_sense}
C {devices/iopin.sym} 1180 0 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} 880 0 0 0 {name=p9 lab=vcn}
C {devices/iopin.sym} 1760 0 0 0 {name=p10 lab=vcpi}
C {devices/iopin.sym} 1520 0 0 0 {name=p11 lab=vcni}
C {devices/iopin.sym} 2080 100 3 0 {name=p12 lab=idac}
C {devices/iopin.sym} 2240 100 3 0 {name=p13 lab=icmp}
C {devices/iopin.sym} -100 -420 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -100 420 0 1 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -320 0 1 {name=MPREF1 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {stack of two, 17/40 and
680 um2, matches the dark source} -230 -290 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -220 0 1 {name=MPREF2 W=17 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -120 0 1 {name=MPREFC W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {cascode as in the dark source} -230 -100 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 140 -60 2 0 {name=RF W=1 L=300 model=res_high_po spiceprefix=X mult=1}
T {filters reference noise
off the gate line} 170 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -320 0 0 {name=MPBC W=1 L=14 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {long for a low cascode gate,
the stacks need 0.6 V} 610 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 320 0 0 {name=MNBC W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {copy of the sink
reference, 2.5 uA} 610 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -320 0 0 {name=MPBN W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {half current} 370 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 320 0 1 {name=MNBN W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {sink reference, 2.5 uA} 370 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -320 0 0 {name=MPCN W=34 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {about 20 uA, a low impedance
for the kicked array line} 810 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 320 0 1 {name=MNCN[1..8] W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit at 4x density, VGS of the
cascode plus unit margin, eight
copies of MNCNI, since a narrow
device shifts VT} 810 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 320 0 0 {name=MKCN W=20 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {bypass, about 1 pF
against the array kick} 990 380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 320 0 0 {name=MNCP W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {20 uA, a low impedance
for the kicked array line} 1110 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -320 0 1 {name=MPCP[1..8] W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit at 4x density, VSG of the
cascode plus unit margin,
eight copies of MPCPI} 1110 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -320 0 0 {name=MKCP W=20 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {bypass, about 1 pF
against the array kick} 1290 -400 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -320 0 0 {name=MPCNI W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {half current} 1450 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 320 0 1 {name=MNCNI W=0.79 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {copy of MNCN at its density,
for the input-side cascode} 1450 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -320 0 1 {name=MPCPI W=1.6 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {copy of MPCP at its density,
for the input-side cascode} 1690 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 320 0 0 {name=MNCPI W=5 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {copy of the sink
reference, 2.5 uA} 1690 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -320 0 0 {name=MPREP W=8.5 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {replica current,
half the stack width} 1910 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 320 0 0 {name=MNDAC W=2.1 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {1 uA} 2090 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 320 0 0 {name=MNCMP W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {2 uA} 2250 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -320 0 0 {name=MPSR W=4.25 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {2.5 uA for the
vgp sink reference} 2410 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 320 0 1 {name=MNSR W=20 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {weak inversion, so vgp
may sit near 0.1 V} 2410 150 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 320 0 0 {name=MNSINK W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {5 uA out of vgp at
the density of MNSR} 2590 220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 -320 0 1 {name=MPDW W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {P mirror diode replica,
its own copy of the
amplifier's unit size} 2700 -300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -220 0 0 {name=MPCW W=39 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {with its cascode,
the amplifier's size} 2700 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2920 -100 0 0 {name=RWP W=1 L=200 model=res_high_po spiceprefix=X mult=1}
T {window point a little
above the middle, for vgp} 2950 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2920 100 0 0 {name=RWN W=1 L=250 model=res_high_po spiceprefix=X mult=1}
T {with RWP about
5 uA at 3.0 V} 2950 80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 220 0 0 {name=MNCW W=18 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {N mirror diode replica with
its cascode, the amplifier's size} 2700 170 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 320 0 1 {name=MNDW W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {N mirror diode replica,
its own copy of the
amplifier's unit size} 2700 290 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 320 0 0 {name=MOT W=40 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {20 uA tail, fast against
the gate-line capacitors} 3210 360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 200 0 0 {name=MOA W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {window point in} 3130 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 200 0 1 {name=MOB W=40 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {replica common node,
sensed at the amplifier} 3300 110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3140 -320 0 1 {name=MOLA W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -320 0 0 {name=MOLB W=16 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {mirror load} 3170 -240 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=CGN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF, keeps replica and sink
noise off the input gates} 1910 240 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 60 0 0 {name=CGP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF, as CGN} 2680 70 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 560 0 0 {name=CWiref m=1 value=10f}
C {devices/capa.sym} 120 560 0 0 {name=CWvbp m=1 value=30f}
C {devices/capa.sym} 240 560 0 0 {name=CWvbpc m=1 value=20f}
C {devices/capa.sym} 360 560 0 0 {name=CWxr m=1 value=2f}
C {devices/capa.sym} 480 560 0 0 {name=CWxs m=1 value=2f}
C {devices/capa.sym} 600 560 0 0 {name=CWvbn m=1 value=10f}
C {devices/capa.sym} 720 560 0 0 {name=CWvcn m=1 value=20f}
C {devices/capa.sym} 840 560 0 0 {name=CWvcp m=1 value=20f}
C {devices/capa.sym} 960 560 0 0 {name=CWvcpi m=1 value=10f}
C {devices/capa.sym} 1080 560 0 0 {name=CWvcni m=1 value=10f}
C {devices/capa.sym} 1200 560 0 0 {name=CWirep m=1 value=10f}
C {devices/capa.sym} 1320 560 0 0 {name=CWidac m=1 value=10f}
C {devices/capa.sym} 1440 560 0 0 {name=CWicmp m=1 value=10f}
C {devices/capa.sym} 1560 560 0 0 {name=CWisink m=1 value=5f}
C {devices/capa.sym} 1680 560 0 0 {name=CWvbs m=1 value=3f}
C {devices/capa.sym} 1800 560 0 0 {name=CWrepm m=1 value=10f}
C {devices/capa.sym} 1920 560 0 0 {name=CWvtop m=1 value=5f}
C {devices/capa.sym} 2040 560 0 0 {name=CWvmw m=1 value=5f}
C {devices/capa.sym} 2160 560 0 0 {name=CWvbot m=1 value=5f}
C {devices/capa.sym} 2280 560 0 0 {name=CWotail m=1 value=2f}
C {devices/capa.sym} 2400 560 0 0 {name=CWoa m=1 value=2f}
N -100 -420 3320 -420 {lab=vdd}
N -100 420 3320 420 {lab=vss}
N 20 -350 20 -420 {lab=vdd}
N 20 -320 0 -320 {lab=vdd}
N 0 -320 0 -420 {lab=vdd}
N 20 -290 20 -250 {lab=xs}
N 20 -190 20 -150 {lab=xr}
N 20 -90 20 0 {lab=iref}
N -100 0 140 0 {lab=iref}
N 140 0 140 -30 {lab=iref}
N 20 -220 0 -220 {lab=vdd}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -120 0 -120 {lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 60 -320 320 -320 {lab=vbp}
N 60 -220 140 -220 {lab=vbp}
N 140 -320 140 -90 {lab=vbp}
N 140 -150 240 -150 {lab=vbp}
N 60 -120 90 -120 {lab=vbpc}
C {devices/lab_pin.sym} 90 -120 0 1 {name=l3 sig_type=std_logic lab=vbpc}
N 160 -60 180 -60 {lab=vss}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
N 360 -350 360 -420 {lab=vdd}
N 360 -320 380 -320 {lab=vdd}
N 380 -320 380 -420 {lab=vdd}
N 360 -290 360 290 {lab=vbn}
N 400 320 560 320 {lab=vbn}
N 400 320 400 260 {lab=vbn}
N 400 260 360 260 {lab=vbn}
N 360 350 360 420 {lab=vss}
N 360 320 340 320 {lab=vss}
N 340 320 340 420 {lab=vss}
N 600 -350 600 -420 {lab=vdd}
N 600 -320 620 -320 {lab=vdd}
N 620 -320 620 -420 {lab=vdd}
N 560 -320 560 -260 {lab=vbpc}
N 560 -260 600 -260 {lab=vbpc}
N 600 -290 600 290 {lab=vbpc}
N 600 0 680 0 {lab=vbpc}
N 600 350 600 420 {lab=vss}
N 600 320 620 320 {lab=vss}
N 620 320 620 420 {lab=vss}
N 760 -320 740 -320 {lab=vbp}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 800 -350 800 -420 {lab=vdd}
N 800 -320 820 -320 {lab=vdd}
N 820 -320 820 -420 {lab=vdd}
N 800 -290 800 290 {lab=vcn}
N 800 0 880 0 {lab=vcn}
N 840 320 940 320 {lab=vcn}
N 840 320 840 260 {lab=vcn}
N 840 260 800 260 {lab=vcn}
N 800 350 800 420 {lab=vss}
N 800 320 780 320 {lab=vss}
N 780 320 780 420 {lab=vss}
N 980 290 980 420 {lab=vss}
N 1100 -350 1100 -420 {lab=vdd}
N 1100 -320 1080 -320 {lab=vdd}
N 1080 -320 1080 -420 {lab=vdd}
N 1140 -320 1240 -320 {lab=vcp}
N 1140 -320 1140 -260 {lab=vcp}
N 1140 -260 1100 -260 {lab=vcp}
N 1280 -290 1280 -420 {lab=vdd}
N 1100 -290 1100 290 {lab=vcp}
N 1100 0 1180 0 {lab=vcp}
N 1060 320 1040 320 {lab=vbn}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 1100 350 1100 420 {lab=vss}
N 1100 320 1120 320 {lab=vss}
N 1120 320 1120 420 {lab=vss}
N 1400 -320 1380 -320 {lab=vbp}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l7 sig_type=std_logic lab=vbp}
N 1440 -350 1440 -420 {lab=vdd}
N 1440 -320 1460 -320 {lab=vdd}
N 1460 -320 1460 -420 {lab=vdd}
N 1440 -290 1440 290 {lab=vcni}
N 1440 0 1520 0 {lab=vcni}
N 1480 320 1480 260 {lab=vcni}
N 1480 260 1440 260 {lab=vcni}
N 1440 350 1440 420 {lab=vss}
N 1440 320 1420 320 {lab=vss}
N 1420 320 1420 420 {lab=vss}
N 1680 -350 1680 -420 {lab=vdd}
N 1680 -320 1660 -320 {lab=vdd}
N 1660 -320 1660 -420 {lab=vdd}
N 1720 -320 1720 -260 {lab=vcpi}
N 1720 -260 1680 -260 {lab=vcpi}
N 1680 -290 1680 290 {lab=vcpi}
N 1680 0 1760 0 {lab=vcpi}
N 1640 320 1620 320 {lab=vbn}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l8 sig_type=std_logic lab=vbn}
N 1680 350 1680 420 {lab=vss}
N 1680 320 1700 320 {lab=vss}
N 1700 320 1700 420 {lab=vss}
N 1860 -320 1840 -320 {lab=vbp}
C {devices/lab_pin.sym} 1840 -320 0 0 {name=l9 sig_type=std_logic lab=vbp}
N 1900 -350 1900 -420 {lab=vdd}
N 1900 -320 1920 -320 {lab=vdd}
N 1920 -320 1920 -420 {lab=vdd}
N 1900 -290 1900 170 {lab=irep}
N 1900 0 1980 0 {lab=irep}
N 1900 230 1900 420 {lab=vss}
N 2040 320 2020 320 {lab=vbn}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 2080 290 2080 100 {lab=idac}
N 2080 350 2080 420 {lab=vss}
N 2080 320 2100 320 {lab=vss}
N 2100 320 2100 420 {lab=vss}
N 2200 320 2180 320 {lab=vbn}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l11 sig_type=std_logic lab=vbn}
N 2240 290 2240 100 {lab=icmp}
N 2240 350 2240 420 {lab=vss}
N 2240 320 2260 320 {lab=vss}
N 2260 320 2260 420 {lab=vss}
N 2360 -320 2340 -320 {lab=vbp}
C {devices/lab_pin.sym} 2340 -320 0 0 {name=l12 sig_type=std_logic lab=vbp}
N 2400 -350 2400 -420 {lab=vdd}
N 2400 -320 2420 -320 {lab=vdd}
N 2420 -320 2420 -420 {lab=vdd}
N 2400 -290 2400 290 {lab=vbs}
N 2440 320 2540 320 {lab=vbs}
N 2480 320 2480 260 {lab=vbs}
N 2480 260 2400 260 {lab=vbs}
N 2400 350 2400 420 {lab=vss}
N 2400 320 2380 320 {lab=vss}
N 2380 320 2380 420 {lab=vss}
N 2580 290 2580 0 {lab=isink}
N 2580 0 2720 0 {lab=isink}
N 2660 30 2660 0 {lab=isink}
N 2660 90 2660 420 {lab=vss}
N 2580 350 2580 420 {lab=vss}
N 2580 320 2600 320 {lab=vss}
N 2600 320 2600 420 {lab=vss}
N 2920 -350 2920 -420 {lab=vdd}
N 2920 -320 2900 -320 {lab=vdd}
N 2900 -320 2900 -420 {lab=vdd}
N 2920 -290 2920 -250 {lab=xw}
N 2960 -320 2980 -320 {lab=vtop}
N 2980 -320 2980 -160 {lab=vtop}
N 2980 -160 2920 -160 {lab=vtop}
N 2880 -220 2860 -220 {lab=vcpi}
C {devices/lab_pin.sym} 2860 -220 0 0 {name=l13 sig_type=std_logic lab=vcpi}
N 2920 -220 2950 -220 {lab=vdd}
C {devices/lab_pin.sym} 2950 -220 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 2920 -190 2920 -130 {lab=vtop}
N 2900 -100 2880 -100 {lab=vss}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
N 2920 -70 2920 70 {lab=vmw}
N 2900 100 2880 100 {lab=vss}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l16 sig_type=std_logic lab=vss}
N 2920 130 2920 190 {lab=vbot}
N 2880 220 2860 220 {lab=vcni}
C {devices/lab_pin.sym} 2860 220 0 0 {name=l17 sig_type=std_logic lab=vcni}
N 2920 220 2950 220 {lab=vss}
C {devices/lab_pin.sym} 2950 220 0 1 {name=l18 sig_type=std_logic lab=vss}
N 2920 250 2920 290 {lab=xwn}
N 2960 320 2980 320 {lab=vbot}
N 2980 320 2980 160 {lab=vbot}
N 2980 160 2920 160 {lab=vbot}
N 2920 350 2920 420 {lab=vss}
N 2920 320 2900 320 {lab=vss}
N 2900 320 2900 420 {lab=vss}
N 2920 0 3060 0 {lab=vmw}
N 3060 0 3060 200 {lab=vmw}
N 3060 200 3080 200 {lab=vmw}
N 3120 -350 3120 -420 {lab=vdd}
N 3120 -320 3100 -320 {lab=vdd}
N 3100 -320 3100 -420 {lab=vdd}
N 3280 -350 3280 -420 {lab=vdd}
N 3280 -320 3300 -320 {lab=vdd}
N 3300 -320 3300 -420 {lab=vdd}
N 3160 -320 3240 -320 {lab=oa}
N 3200 -320 3200 -260 {lab=oa}
N 3200 -260 3120 -260 {lab=oa}
N 3120 -290 3120 170 {lab=oa}
N 3280 -290 3280 170 {lab=repm}
N 3280 0 3400 0 {lab=repm}
N 3320 200 3400 200 {lab=repm_sense}
N 3120 200 3140 200 {lab=vss}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N 3280 200 3260 200 {lab=vss}
C {devices/lab_pin.sym} 3260 200 0 0 {name=l20 sig_type=std_logic lab=vss}
N 3120 230 3120 250 {lab=otail}
N 3280 230 3280 250 {lab=otail}
N 3120 250 3280 250 {lab=otail}
N 3200 290 3200 250 {lab=otail}
N 3160 320 3140 320 {lab=vbn}
C {devices/lab_pin.sym} 3140 320 0 0 {name=l21 sig_type=std_logic lab=vbn}
N 3200 350 3200 420 {lab=vss}
N 3200 320 3220 320 {lab=vss}
N 3220 320 3220 420 {lab=vss}
C {devices/lab_wire.sym} 20 -270 0 0 {name=l22 sig_type=std_logic lab=xs}
C {devices/lab_wire.sym} 20 -170 0 0 {name=l23 sig_type=std_logic lab=xr}
C {devices/lab_wire.sym} 360 100 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} 2400 100 0 0 {name=l25 sig_type=std_logic lab=vbs}
C {devices/lab_wire.sym} 2920 -270 0 0 {name=l26 sig_type=std_logic lab=xw}
C {devices/lab_wire.sym} 2920 -140 0 0 {name=l27 sig_type=std_logic lab=vtop}
C {devices/lab_wire.sym} 3000 0 0 0 {name=l28 sig_type=std_logic lab=vmw}
C {devices/lab_wire.sym} 2920 150 0 0 {name=l29 sig_type=std_logic lab=vbot}
C {devices/lab_wire.sym} 2920 270 0 0 {name=l30 sig_type=std_logic lab=xwn}
C {devices/lab_wire.sym} 3120 0 0 0 {name=l31 sig_type=std_logic lab=oa}
C {devices/lab_wire.sym} 3200 250 0 0 {name=l32 sig_type=std_logic lab=otail}
N -100 620 2400 620 {lab=vss}
C {devices/lab_pin.sym} -100 620 0 0 {name=l33 sig_type=std_logic lab=vss}
N 0 590 0 620 {lab=vss}
N 120 590 120 620 {lab=vss}
N 240 590 240 620 {lab=vss}
N 360 590 360 620 {lab=vss}
N 480 590 480 620 {lab=vss}
N 600 590 600 620 {lab=vss}
N 720 590 720 620 {lab=vss}
N 840 590 840 620 {lab=vss}
N 960 590 960 620 {lab=vss}
N 1080 590 1080 620 {lab=vss}
N 1200 590 1200 620 {lab=vss}
N 1320 590 1320 620 {lab=vss}
N 1440 590 1440 620 {lab=vss}
N 1560 590 1560 620 {lab=vss}
N 1680 590 1680 620 {lab=vss}
N 1800 590 1800 620 {lab=vss}
N 1920 590 1920 620 {lab=vss}
N 2040 590 2040 620 {lab=vss}
N 2160 590 2160 620 {lab=vss}
N 2280 590 2280 620 {lab=vss}
N 2400 590 2400 620 {lab=vss}
C {devices/lab_pin.sym} 0 530 1 0 {name=l34 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 530 1 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 240 530 1 0 {name=l36 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 360 530 1 0 {name=l37 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 480 530 1 0 {name=l38 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 600 530 1 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 530 1 0 {name=l40 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 840 530 1 0 {name=l41 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 960 530 1 0 {name=l42 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 1080 530 1 0 {name=l43 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 1200 530 1 0 {name=l44 sig_type=std_logic lab=irep}
C {devices/lab_pin.sym} 1320 530 1 0 {name=l45 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1440 530 1 0 {name=l46 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 1560 530 1 0 {name=l47 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 1680 530 1 0 {name=l48 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1800 530 1 0 {name=l49 sig_type=std_logic lab=repm}
C {devices/lab_pin.sym} 1920 530 1 0 {name=l50 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 2040 530 1 0 {name=l51 sig_type=std_logic lab=vmw}
C {devices/lab_pin.sym} 2160 530 1 0 {name=l52 sig_type=std_logic lab=vbot}
C {devices/lab_pin.sym} 2280 530 1 0 {name=l53 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 2400 530 1 0 {name=l54 sig_type=std_logic lab=oa}
