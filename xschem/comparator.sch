v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND BIAS} -220 -520 0 0 0.35 0.35 {}
T {PREAMPLIFIER} 860 -520 0 0 0.35 0.35 {}
T {READ-MODE HOLDS} 1540 -520 0 0 0.35 0.35 {}
T {STRONGARM ON VLOGIC} 2140 -520 0 0 0.35 0.35 {}
T {SET-RESET LATCH ON VLOGIC} 3060 -520 0 0 0.35 0.35 {}
T {In read mode the tail, both drains of the input pair, both preamp
outputs and the cascode gate ncg sit at vdd. The input pair is then cut
off with every terminal but its gate held, so out sees a fixed capacitance
and no node relaxes behind it. The stack that makes ncas stays on in both
modes, so its source in column_bias never switches and leaves vbp alone.} 1540 -140 0 0 0.18 0.18 {}
T {HALF-LSB SINK} 600 440 0 0 0.3 0.3 {}
T {While calibrating, inp sinks about half an LSB from the dark level's bias, so the
search stops half an LSB higher and the residue in read mode is centred on zero.} 600 480 0 0 0.18 0.18 {}
T {The latch is cleared in read mode, so its operating point has a single solution
and cannot settle in the metastable middle with a crowbar current.} 3060 440 0 0 0.18 0.18 {}
C {devices/iopin.sym} 880 150 0 1 {name=p1 lab=inp}
C {devices/iopin.sym} 1400 150 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 2140 -220 0 1 {name=p3 lab=strobe}
C {devices/iopin.sym} -220 0 0 1 {name=p4 lab=en}
C {devices/iopin.sym} 4240 0 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 2160 -400 0 1 {name=p9 lab=vlogic}
C {devices/iopin.sym} 440 -270 3 0 {name=p10 lab=ncas}
C {devices/iopin.sym} -220 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 500 120 3 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -220 400 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -120 -100 0 0 {name=MEP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {en inverter, minimum size} -200 -170 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 100 0 0 {name=MEN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MNC W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {cascode gate, two VGS up,
fed from column_bias in both modes} 200 10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 200 0 0 {name=MND[1:2] W=2.7 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {two tail units,
take the dark level} 260 210 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=MNO W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {holds tail off
in read mode} 560 250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -50 0 0 {name=MKC W=30 L=3 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {90 um2 holds ncg against
kickback at 125 C} 700 10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MKB W=2 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {holds nbias
against kickback} 700 250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 300 0 0 {name=MNT W=2.7 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {one unit, 2.5 uA tail} 1160 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 150 0 0 {name=MIP W=36 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {72 um2 for
1.4 mV sigma} 1030 155 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 150 0 1 {name=MIN W=36 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {72 um2 for
1.4 mV sigma} 1300 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 0 0 0 {name=MCP W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {cascode keeps
kickback off inp} 1030 25 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 1 {name=MCN W=10 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {cascode keeps
kickback off inn} 1300 35 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -260 0 1 {name=MLA W=1.6 L=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {gain near 7 at 1.25 uA, settled
from one trial to the next} 1030 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -260 0 0 {name=MLB W=1.6 L=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {13 um2 for
0.7 mV at the input} 1160 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MHT W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {minimum size, off while calibrating} 1560 -190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -300 0 0 {name=MHP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -300 0 0 {name=MHN W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -300 0 0 {name=MHOM W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -300 0 0 {name=MHOP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 230 0 0 {name=MHSB W=0.42 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {two in series, narrowest W,
about 60 nA from MND} 600 330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 330 0 0 {name=MHSA W=0.42 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 320 0 0 {name=MST W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {StrongARM tail, 4 um for a fast
decision, driven at 1.8 V} 2820 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 200 0 0 {name=MS1 W=4 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {offset divided
by preamp gain} 2540 240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 200 0 1 {name=MS2 W=4 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {offset divided
by preamp gain} 2960 240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 50 0 0 {name=MS3 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {latch NMOS pair, short
for speed at 1.6 V, -40 C} 2500 85 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 50 0 1 {name=MS4 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -150 0 0 {name=MS5 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {latch PMOS pair, short
for speed at 1.6 V, -40 C} 2500 -115 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -150 0 1 {name=MS6 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MR1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {reset to vlogic while strobe is low} 2160 -190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -300 0 0 {name=MR2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -300 0 0 {name=MR3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -300 0 0 {name=MR4 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 -300 0 0 {name=MIS1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {equal loads on
both latch outputs} 3060 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 300 0 0 {name=MIS2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {same load on
both latch outputs} 3060 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 -300 0 0 {name=MIR1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 300 0 0 {name=MIR2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3880 -300 0 0 {name=MQP1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {NOR latch, minimum length} 3780 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3880 -180 0 0 {name=MQP2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 300 0 0 {name=MQN1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 300 0 0 {name=MQN2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4120 300 0 0 {name=MQE W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {q low in read mode, outruns
the pull-up stack} 4060 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3480 -300 0 0 {name=MBP1 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {NOR latch, minimum length} 3400 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3480 -180 0 0 {name=MBP2 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3480 300 0 0 {name=MBN1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 300 0 0 {name=MBN2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/capa.sym} -60 50 0 0 {name=CWENB m=1 value=2f}
C {devices/capa.sym} 640 -110 0 0 {name=CWNCG m=1 value=2f}
C {devices/capa.sym} 640 130 0 0 {name=CWNBIAS m=1 value=2f}
C {devices/capa.sym} 1220 260 0 0 {name=CWTAIL m=1 value=2f}
C {devices/capa.sym} 1060 105 0 0 {name=CWDP m=1 value=1f}
C {devices/capa.sym} 1220 105 0 0 {name=CWDN m=1 value=1f}
C {devices/capa.sym} 1060 -90 0 0 {name=CWOUTM m=1 value=2f}
C {devices/capa.sym} 1220 -90 0 0 {name=CWOUTP m=1 value=2f}
C {devices/capa.sym} 2860 300 0 0 {name=CWSATAIL m=1 value=1f}
C {devices/capa.sym} 2760 150 0 0 {name=CWINT1 m=1 value=1f}
C {devices/capa.sym} 2840 150 0 0 {name=CWINT2 m=1 value=1f}
C {devices/capa.sym} 2760 -30 0 0 {name=CWXO1 m=1 value=2f}
C {devices/capa.sym} 2840 -30 0 0 {name=CWXO2 m=1 value=2f}
C {devices/capa.sym} 3560 130 0 0 {name=CWQB m=1 value=1f}
C {devices/capa.sym} 3190 130 0 0 {name=CWSET m=1 value=1f}
C {devices/capa.sym} 3350 130 0 0 {name=CWRST m=1 value=1f}
C {devices/capa.sym} 3960 -210 0 0 {name=CWQY m=1 value=1f}
C {devices/capa.sym} 3560 -210 0 0 {name=CWQBY m=1 value=1f}
C {devices/capa.sym} 950 310 0 0 {name=CWHSINK m=1 value=1f}
T {wire load: the capacitors beside the nets} -200 470 0 0 0.16 0.16 {}
N -220 -400 2120 -400 {lab=vdd}
N 2160 -400 4160 -400 {lab=vlogic}
N -220 400 4160 400 {lab=vss}
N -140 -100 -140 100 {lab=en}
N -220 0 -140 0 {lab=en}
N -100 -70 -100 70 {lab=enb}
N -100 0 -40 0 {lab=enb}
C {devices/lab_pin.sym} -40 0 0 1 {name=l1 sig_type=std_logic lab=enb}
N -60 0 -60 20 {lab=enb}
N -60 80 -60 400 {lab=vss}
N -100 -130 -100 -400 {lab=vdd}
N -100 130 -100 400 {lab=vss}
C {devices/lab_pin.sym} -100 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 100 0 1 {name=l3 sig_type=std_logic lab=vss}
N 440 -270 440 -30 {lab=ncas}
N 400 0 400 -50 {lab=ncas}
N 400 -50 440 -50 {lab=ncas}
C {devices/lab_wire.sym} 440 -200 0 0 {name=l12 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 440 0 0 1 {name=l13 sig_type=std_logic lab=vss}
N 440 30 440 50 {lab=ncs}
N 440 50 440 70 {lab=ncs}
N 440 150 440 170 {lab=nbias}
C {devices/lab_pin.sym} 440 130 0 1 {name=l128 sig_type=std_logic lab=vss}
N 400 200 400 150 {lab=nbias}
N 400 150 440 150 {lab=nbias}
C {devices/lab_wire.sym} 440 40 0 0 {name=l14 sig_type=std_logic lab=ncs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 100 0 0 {name=MNCB W=0.8 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {near nbias at 0.2 uA} 270 90 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 400 100 0 0 {name=l125 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 440 100 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 80 0 0 {name=CWNCS m=1 value=1f}
N 440 50 480 50 {lab=ncs}
C {devices/lab_pin.sym} 480 110 1 0 {name=l127 sig_type=std_logic lab=vss}
N 440 230 440 400 {lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l16 sig_type=std_logic lab=enb}
N 580 230 580 400 {lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l17 sig_type=std_logic lab=vss}
N 580 170 580 150 {lab=nbias}
N 580 150 580 100 {lab=nbias}
N 440 150 500 150 {lab=nbias}
N 500 150 580 150 {lab=nbias}
N 500 120 500 150 {lab=nbias}
N 580 100 680 100 {lab=nbias}
N 680 100 680 200 {lab=nbias}
N 720 170 720 400 {lab=vss}
N 640 160 640 170 {lab=vss}
C {devices/lab_pin.sym} 640 170 1 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l129 sig_type=std_logic lab=ncg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MPS W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l130 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l131 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l132 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {passes ncas to the
cascodes while calibrating} 640 -350 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -300 0 0 {name=MHC W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
N 780 -330 780 -400 {lab=vdd}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l134 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l135 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {holds ncg at vdd
in read mode} 800 -290 0 0 0.16 0.16 {}
N 580 -150 680 -150 {lab=ncg}
N 680 -150 680 -50 {lab=ncg}
N 720 -80 720 -20 {lab=vss}
C {devices/lab_pin.sym} 720 -20 1 0 {name=l22 sig_type=std_logic lab=vss}
N 640 -150 640 -140 {lab=ncg}
C {devices/lab_pin.sym} 640 -80 1 0 {name=l23 sig_type=std_logic lab=vss}
N 900 200 900 150 {lab=inp}
N 900 260 900 300 {lab=hsink}
N 900 360 900 400 {lab=vss}
N 860 230 860 330 {lab=nbias}
N 860 280 840 280 {lab=nbias}
C {devices/lab_pin.sym} 840 280 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 900 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 330 0 1 {name=l26 sig_type=std_logic lab=vss}
N 900 280 950 280 {lab=hsink}
N 950 340 950 400 {lab=vss}
N 880 150 960 150 {lab=inp}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1320 150 1400 150 {lab=inn}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1000 180 1000 200 {lab=tail}
N 1280 180 1280 200 {lab=tail}
N 1000 200 1280 200 {lab=tail}
N 1140 270 1140 200 {lab=tail}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l29 sig_type=std_logic lab=nbias}
N 1140 330 1140 400 {lab=vss}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1220 200 1220 230 {lab=tail}
N 1220 290 1220 400 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l31 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1000 30 1000 120 {lab=dp}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l33 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1280 30 1280 120 {lab=dn}
N 1000 75 1060 75 {lab=dp}
C {devices/lab_pin.sym} 1060 135 1 0 {name=l35 sig_type=std_logic lab=vss}
N 1280 75 1220 75 {lab=dn}
C {devices/lab_pin.sym} 1220 135 1 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1000 100 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 1280 100 0 0 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 1100 200 0 0 {name=l39 sig_type=std_logic lab=tail}
N 1040 -260 1040 -210 {lab=outm}
N 1040 -210 1000 -210 {lab=outm}
N 1000 -230 1000 -30 {lab=outm}
N 1240 -260 1240 -210 {lab=outp}
N 1240 -210 1280 -210 {lab=outp}
N 1280 -230 1280 -30 {lab=outp}
N 1000 -290 1000 -400 {lab=vdd}
N 1280 -290 1280 -400 {lab=vdd}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1000 -120 1060 -120 {lab=outm}
C {devices/lab_pin.sym} 1060 -60 1 0 {name=l46 sig_type=std_logic lab=vss}
N 1280 -120 1220 -120 {lab=outp}
C {devices/lab_pin.sym} 1220 -60 1 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1000 -100 0 0 {name=l48 sig_type=std_logic lab=outm}
C {devices/lab_wire.sym} 1280 -100 0 0 {name=l49 sig_type=std_logic lab=outp}
N 1580 -300 1580 -220 {lab=en}
N 1620 -330 1620 -400 {lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1620 -270 1620 -250 {lab=tail}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l51 sig_type=std_logic lab=tail}
N 1700 -300 1700 -220 {lab=en}
N 1740 -330 1740 -400 {lab=vdd}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 1740 -270 1740 -250 {lab=dp}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l53 sig_type=std_logic lab=dp}
N 1820 -300 1820 -220 {lab=en}
N 1860 -330 1860 -400 {lab=vdd}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1860 -270 1860 -250 {lab=dn}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l55 sig_type=std_logic lab=dn}
N 1940 -300 1940 -220 {lab=en}
N 1980 -330 1980 -400 {lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1980 -270 1980 -250 {lab=outm}
C {devices/lab_pin.sym} 1980 -250 0 1 {name=l57 sig_type=std_logic lab=outm}
N 2060 -300 2060 -220 {lab=en}
N 2100 -330 2100 -400 {lab=vdd}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2100 -270 2100 -250 {lab=outp}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l59 sig_type=std_logic lab=outp}
N 1540 -220 2060 -220 {lab=en}
C {devices/lab_pin.sym} 1540 -220 0 0 {name=l60 sig_type=std_logic lab=en}
N 2180 -300 2180 -220 {lab=strobe}
N 2220 -330 2220 -400 {lab=vlogic}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l61 sig_type=std_logic lab=vlogic}
N 2220 -270 2220 -250 {lab=xo1}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l62 sig_type=std_logic lab=xo1}
N 2300 -300 2300 -220 {lab=strobe}
N 2340 -330 2340 -400 {lab=vlogic}
C {devices/lab_pin.sym} 2340 -300 0 1 {name=l63 sig_type=std_logic lab=vlogic}
N 2340 -270 2340 -250 {lab=xo2}
C {devices/lab_pin.sym} 2340 -250 0 1 {name=l64 sig_type=std_logic lab=xo2}
N 2420 -300 2420 -220 {lab=strobe}
N 2460 -330 2460 -400 {lab=vlogic}
C {devices/lab_pin.sym} 2460 -300 0 1 {name=l65 sig_type=std_logic lab=vlogic}
N 2460 -270 2460 -250 {lab=int1}
C {devices/lab_pin.sym} 2460 -250 0 1 {name=l66 sig_type=std_logic lab=int1}
N 2540 -300 2540 -220 {lab=strobe}
N 2580 -330 2580 -400 {lab=vlogic}
C {devices/lab_pin.sym} 2580 -300 0 1 {name=l67 sig_type=std_logic lab=vlogic}
N 2580 -270 2580 -250 {lab=int2}
C {devices/lab_pin.sym} 2580 -250 0 1 {name=l68 sig_type=std_logic lab=int2}
N 2140 -220 2540 -220 {lab=strobe}
C {devices/lab_pin.sym} 2760 320 0 0 {name=l69 sig_type=std_logic lab=strobe}
N 2800 350 2800 400 {lab=vss}
C {devices/lab_pin.sym} 2800 320 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2700 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2940 200 0 1 {name=l73 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 2900 200 0 0 {name=l74 sig_type=std_logic lab=vss}
N 2700 230 2700 250 {lab=satail}
N 2900 230 2900 250 {lab=satail}
N 2700 250 2900 250 {lab=satail}
N 2800 290 2800 250 {lab=satail}
N 2860 250 2860 270 {lab=satail}
N 2860 330 2860 400 {lab=vss}
C {devices/lab_wire.sym} 2760 250 0 0 {name=l75 sig_type=std_logic lab=satail}
N 2700 80 2700 170 {lab=int1}
N 2900 80 2900 170 {lab=int2}
C {devices/lab_pin.sym} 2700 50 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 50 0 0 {name=l77 sig_type=std_logic lab=vss}
N 2700 -120 2700 20 {lab=xo1}
N 2900 -120 2900 20 {lab=xo2}
N 2700 -180 2700 -400 {lab=vlogic}
N 2900 -180 2900 -400 {lab=vlogic}
C {devices/lab_pin.sym} 2700 -150 0 1 {name=l78 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 2900 -150 0 0 {name=l79 sig_type=std_logic lab=vlogic}
N 2660 -150 2660 50 {lab=xo2}
N 2660 -50 2640 -50 {lab=xo2}
C {devices/lab_pin.sym} 2640 -50 0 0 {name=l80 sig_type=std_logic lab=xo2}
N 2940 -150 2940 50 {lab=xo1}
N 2940 -50 2960 -50 {lab=xo1}
C {devices/lab_pin.sym} 2960 -50 0 1 {name=l81 sig_type=std_logic lab=xo1}
N 2700 120 2760 120 {lab=int1}
C {devices/lab_pin.sym} 2760 180 1 0 {name=l82 sig_type=std_logic lab=vss}
N 2900 120 2840 120 {lab=int2}
C {devices/lab_pin.sym} 2840 180 1 0 {name=l83 sig_type=std_logic lab=vss}
N 2700 -60 2760 -60 {lab=xo1}
C {devices/lab_pin.sym} 2760 0 1 0 {name=l84 sig_type=std_logic lab=vss}
N 2900 -60 2840 -60 {lab=xo2}
C {devices/lab_pin.sym} 2840 0 1 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2700 140 0 0 {name=l86 sig_type=std_logic lab=int1}
C {devices/lab_wire.sym} 2900 140 0 0 {name=l87 sig_type=std_logic lab=int2}
C {devices/lab_wire.sym} 2700 -90 0 0 {name=l88 sig_type=std_logic lab=xo1}
C {devices/lab_wire.sym} 2900 -90 0 0 {name=l89 sig_type=std_logic lab=xo2}
N 3100 -300 3100 300 {lab=xo1}
N 3100 0 3080 0 {lab=xo1}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l90 sig_type=std_logic lab=xo1}
N 3140 -270 3140 270 {lab=set}
N 3140 -330 3140 -400 {lab=vlogic}
N 3140 330 3140 400 {lab=vss}
C {devices/lab_pin.sym} 3140 -300 0 1 {name=l91 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 3140 300 0 1 {name=l92 sig_type=std_logic lab=vss}
N 3260 -300 3260 300 {lab=xo2}
N 3260 0 3240 0 {lab=xo2}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l93 sig_type=std_logic lab=xo2}
N 3300 -270 3300 270 {lab=rst}
N 3300 -330 3300 -400 {lab=vlogic}
N 3300 330 3300 400 {lab=vss}
C {devices/lab_pin.sym} 3300 -300 0 1 {name=l94 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 3300 300 0 1 {name=l95 sig_type=std_logic lab=vss}
N 3140 100 3190 100 {lab=set}
C {devices/lab_pin.sym} 3190 160 1 0 {name=l96 sig_type=std_logic lab=vss}
N 3300 100 3350 100 {lab=rst}
C {devices/lab_pin.sym} 3350 160 1 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3140 -200 0 0 {name=l98 sig_type=std_logic lab=set}
C {devices/lab_wire.sym} 3300 -200 0 0 {name=l99 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3460 -300 0 0 {name=l100 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3460 -180 0 0 {name=l101 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3460 300 0 0 {name=l102 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l103 sig_type=std_logic lab=q}
N 3500 -330 3500 -400 {lab=vlogic}
C {devices/lab_pin.sym} 3500 -300 0 1 {name=l104 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 3500 -180 0 1 {name=l105 sig_type=std_logic lab=vlogic}
N 3500 -270 3500 -210 {lab=qby}
N 3500 -150 3500 270 {lab=qb}
N 3500 200 3620 200 {lab=qb}
N 3620 270 3620 200 {lab=qb}
N 3500 330 3500 400 {lab=vss}
N 3620 330 3620 400 {lab=vss}
C {devices/lab_pin.sym} 3500 300 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l107 sig_type=std_logic lab=vss}
N 3500 -240 3560 -240 {lab=qby}
C {devices/lab_pin.sym} 3560 -180 1 0 {name=l108 sig_type=std_logic lab=vss}
N 3500 100 3560 100 {lab=qb}
C {devices/lab_pin.sym} 3560 160 1 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3500 -230 0 0 {name=l110 sig_type=std_logic lab=qby}
C {devices/lab_wire.sym} 3500 0 0 0 {name=l111 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 -300 0 0 {name=l112 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3860 -180 0 0 {name=l113 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 300 0 0 {name=l114 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l115 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4100 300 0 0 {name=l116 sig_type=std_logic lab=enb}
N 3900 -330 3900 -400 {lab=vlogic}
C {devices/lab_pin.sym} 3900 -300 0 1 {name=l117 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 3900 -180 0 1 {name=l118 sig_type=std_logic lab=vlogic}
N 3900 -270 3900 -210 {lab=qy}
N 3900 -150 3900 270 {lab=q}
N 3900 200 4140 200 {lab=q}
N 4020 270 4020 200 {lab=q}
N 4140 270 4140 200 {lab=q}
N 3900 0 4240 0 {lab=q}
N 3900 330 3900 400 {lab=vss}
C {devices/lab_pin.sym} 3900 300 0 1 {name=l119 sig_type=std_logic lab=vss}
N 4020 330 4020 400 {lab=vss}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l120 sig_type=std_logic lab=vss}
N 4140 330 4140 400 {lab=vss}
C {devices/lab_pin.sym} 4140 300 0 1 {name=l121 sig_type=std_logic lab=vss}
N 3900 -240 3960 -240 {lab=qy}
C {devices/lab_pin.sym} 3960 -180 1 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3900 -230 0 0 {name=l123 sig_type=std_logic lab=qy}
C {devices/lab_wire.sym} 900 290 0 0 {name=l124 sig_type=std_logic lab=hsink}
