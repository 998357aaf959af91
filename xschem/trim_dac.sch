v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P REFERENCE} -120 -620 0 0 0.35 0.35 {}
T {N REFERENCE} 240 -620 0 0 0.35 0.35 {}
T {CASCODE LINES} 500 -620 0 0 0.35 0.35 {}
T {P HALF UNIT AND P BITS} 1040 -620 0 0 0.35 0.35 {}
T {BUS SWITCHES} 2540 -620 0 0 0.35 0.35 {}
T {N HALF UNIT AND N BITS} 1040 560 0 0 0.35 0.35 {}
T {WIRE LOAD} -300 660 0 0 0.35 0.35 {}
T {Each cascode line has a diode stack of its own at 2 uA, so out's swing through the
cascode overlap reaches neither a unit gate line nor a resistor. Its lower units run
denser than the DAC's, which sets the unit VDS from 0.16 V cold to 0.29 V hot, above
the units' saturation voltage.} 500 -580 0 0 0.16 0.16 {}
T {A clear bit sinks, so code c gives c - 31.5 LSB on either side of 32.} 1040 600 0 0 0.18 0.18 {}
C {devices/iopin.sym} 2900 0 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -300 -440 0 1 {name=p2 lab=d5}
C {devices/iopin.sym} -300 -410 0 1 {name=p3 lab=d4}
C {devices/iopin.sym} -300 -380 0 1 {name=p4 lab=d3}
C {devices/iopin.sym} -300 -350 0 1 {name=p5 lab=d2}
C {devices/iopin.sym} -300 -320 0 1 {name=p6 lab=d1}
C {devices/iopin.sym} -300 -290 0 1 {name=p7 lab=d0}
C {devices/iopin.sym} -300 -260 0 1 {name=p8 lab=db5}
C {devices/iopin.sym} -300 -230 0 1 {name=p9 lab=db4}
C {devices/iopin.sym} -300 -200 0 1 {name=p10 lab=db3}
C {devices/iopin.sym} -300 -170 0 1 {name=p11 lab=db2}
C {devices/iopin.sym} -300 -140 0 1 {name=p12 lab=db1}
C {devices/iopin.sym} -300 -110 0 1 {name=p13 lab=db0}
C {devices/iopin.sym} -120 -60 0 1 {name=p14 lab=iref}
C {devices/iopin.sym} -300 -500 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} -300 500 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPREF[0..7] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {8 units for 1 uA} 50 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -280 0 0 {name=MPREFC W=16 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {same density as
the unit cascodes} 50 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 20 -170 0 0 {name=RPBIAS W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {sets the reference
VSD near 0.3 V} 50 -150 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MPFEED[0..7] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {8 units for 1 uA} 350 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -280 0 0 {name=MPFEEDC W=16 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {same density
as MPREFC} 350 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 320 -100 0 0 {name=RNBIAS W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
T {sets the reference
VDS near 0.3 V} 350 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 280 0 0 {name=MNREFC W=8 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {same density as
the unit cascodes} 350 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MNREF[0..7] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {8 units for 1 uA} 350 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 400 0 0 {name=MNLSINK W=10.7 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {2 uA, accuracy
not needed} 590 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -400 0 0 {name=MPLT[0..7] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {8 units at 2 uA, twice
the unit density} 590 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -280 0 0 {name=MPLC W=32 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit cascode
density} 590 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -400 0 0 {name=MPLFEED W=10.7 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {2 uA, accuracy
not needed} 830 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 280 0 0 {name=MNLC W=16 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit cascode
density} 830 200 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=MNLT[0..2] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {3 units at 2 uA} 830 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MPHA W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {two units in series
give 62.5 nA} 1070 -480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -280 0 0 {name=MPHB W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -160 0 0 {name=MPCH W=2 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {always on
to pbus} 1150 -120 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -400 0 0 {name=MPU0_0 W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -280 0 0 {name=MPC0 W=2 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -160 0 0 {name=MPSW0 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -160 0 1 {name=MPDUMP0 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -400 0 0 {name=MPU1_[0..1] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -280 0 0 {name=MPC1 W=4 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -160 0 0 {name=MPSW1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -160 0 1 {name=MPDUMP1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -400 0 0 {name=MPU2_[0..3] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -280 0 0 {name=MPC2 W=8 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -160 0 0 {name=MPSW2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -160 0 1 {name=MPDUMP2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -400 0 0 {name=MPU3_[0..7] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -280 0 0 {name=MPC3 W=16 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -160 0 0 {name=MPSW3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -160 0 1 {name=MPDUMP3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -400 0 0 {name=MPU4_[0..15] W=2 L=12 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -280 0 0 {name=MPC4 W=32 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -160 0 0 {name=MPSW4 W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -160 0 1 {name=MPDUMP4 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit 125 nA,
L = 12 for matching} 1390 -480 0 0 0.16 0.16 {}
T {cascode W scales
with the bit} 1390 -255 0 0 0.16 0.16 {}
T {on while the bit is set} 1300 -115 0 0 0.16 0.16 {}
T {dump, one size
for every bit} 1500 -260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 -50 0 0 {name=MPBUS W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {sources from code 32 up,
4 uA at 10 mV} 2760 -130 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -50 0 0 {name=MPBDUMP W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {dumps the P side
below code 32} 2540 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 160 0 0 {name=MNCH W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {always on
to nbus} 1150 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 280 0 0 {name=MNHB W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {two units in series
give 62.5 nA} 1150 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=MNHA W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 160 0 0 {name=MNSW0 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 160 2 0 {name=MPNDUMP0 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 280 0 0 {name=MNC0 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 400 0 0 {name=MNU0_0 W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 160 0 0 {name=MNSW1 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 160 2 0 {name=MPNDUMP1 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 280 0 0 {name=MNC1 W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 400 0 0 {name=MNU1_[0..1] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 160 0 0 {name=MNSW2 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 160 2 0 {name=MPNDUMP2 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 280 0 0 {name=MNC2 W=4 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 400 0 0 {name=MNU2_[0..3] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 160 0 0 {name=MNSW3 W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 160 2 0 {name=MPNDUMP3 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 280 0 0 {name=MNC3 W=8 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 400 0 0 {name=MNU3_[0..7] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 160 0 0 {name=MNSW4 W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 160 2 0 {name=MPNDUMP4 W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 280 0 0 {name=MNC4 W=16 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 400 0 0 {name=MNU4_[0..15] W=2 L=12 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {on while the
bit is clear} 1390 200 0 0 0.16 0.16 {}
T {PMOS dump
to vdd} 1520 100 0 0 0.16 0.16 {}
T {unit 125 nA,
L = 12 for matching} 1390 450 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 50 0 0 {name=MNBUS W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {sinks below
code 32} 2760 90 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 50 2 0 {name=MPNBDUMP W=4 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {PMOS dump of the N side
from code 32 up} 2540 130 0 0 0.16 0.16 {}
C {devices/capa.sym} -300 740 0 0 {name=CW_vbp m=1 value=30f}
C {devices/lab_pin.sym} -300 710 1 0 {name=l1 sig_type=std_logic lab=vbp}
N -300 770 -300 800 {lab=vss}
C {devices/capa.sym} -220 740 0 0 {name=CW_vbn m=1 value=20f}
C {devices/lab_pin.sym} -220 710 1 0 {name=l2 sig_type=std_logic lab=vbn}
N -220 770 -220 800 {lab=vss}
C {devices/capa.sym} -140 740 0 0 {name=CW_iref m=1 value=5f}
C {devices/lab_pin.sym} -140 710 1 0 {name=l3 sig_type=std_logic lab=iref}
N -140 770 -140 800 {lab=vss}
C {devices/capa.sym} -60 740 0 0 {name=CW_ncref m=1 value=3f}
C {devices/lab_pin.sym} -60 710 1 0 {name=l4 sig_type=std_logic lab=ncref}
N -60 770 -60 800 {lab=vss}
C {devices/capa.sym} 20 740 0 0 {name=CW_vcp m=1 value=10f}
C {devices/lab_pin.sym} 20 710 1 0 {name=l5 sig_type=std_logic lab=vcp}
N 20 770 20 800 {lab=vss}
C {devices/capa.sym} 100 740 0 0 {name=CW_vcn m=1 value=10f}
C {devices/lab_pin.sym} 100 710 1 0 {name=l6 sig_type=std_logic lab=vcn}
N 100 770 100 800 {lab=vss}
C {devices/capa.sym} 180 740 0 0 {name=CW_pref m=1 value=2f}
C {devices/lab_pin.sym} 180 710 1 0 {name=l7 sig_type=std_logic lab=pref}
N 180 770 180 800 {lab=vss}
C {devices/capa.sym} 260 740 0 0 {name=CW_pfeed m=1 value=2f}
C {devices/lab_pin.sym} 260 710 1 0 {name=l8 sig_type=std_logic lab=pfeed}
N 260 770 260 800 {lab=vss}
C {devices/capa.sym} 340 740 0 0 {name=CW_nref m=1 value=2f}
C {devices/lab_pin.sym} 340 710 1 0 {name=l9 sig_type=std_logic lab=nref}
N 340 770 340 800 {lab=vss}
C {devices/capa.sym} 420 740 0 0 {name=CW_plt m=1 value=2f}
C {devices/lab_pin.sym} 420 710 1 0 {name=l10 sig_type=std_logic lab=plt}
N 420 770 420 800 {lab=vss}
C {devices/capa.sym} 500 740 0 0 {name=CW_nlt m=1 value=2f}
C {devices/lab_pin.sym} 500 710 1 0 {name=l11 sig_type=std_logic lab=nlt}
N 500 770 500 800 {lab=vss}
C {devices/capa.sym} 580 740 0 0 {name=CW_pbus m=1 value=4f}
C {devices/lab_pin.sym} 580 710 1 0 {name=l12 sig_type=std_logic lab=pbus}
N 580 770 580 800 {lab=vss}
C {devices/capa.sym} 660 740 0 0 {name=CW_nbus m=1 value=4f}
C {devices/lab_pin.sym} 660 710 1 0 {name=l13 sig_type=std_logic lab=nbus}
N 660 770 660 800 {lab=vss}
C {devices/capa.sym} 740 740 0 0 {name=CW_phalf m=1 value=1f}
C {devices/lab_pin.sym} 740 710 1 0 {name=l14 sig_type=std_logic lab=phalf}
N 740 770 740 800 {lab=vss}
C {devices/capa.sym} 820 740 0 0 {name=CW_sphalf m=1 value=1f}
C {devices/lab_pin.sym} 820 710 1 0 {name=l15 sig_type=std_logic lab=sphalf}
N 820 770 820 800 {lab=vss}
C {devices/capa.sym} 900 740 0 0 {name=CW_nhalf m=1 value=1f}
C {devices/lab_pin.sym} 900 710 1 0 {name=l16 sig_type=std_logic lab=nhalf}
N 900 770 900 800 {lab=vss}
C {devices/capa.sym} 980 740 0 0 {name=CW_snhalf m=1 value=1f}
C {devices/lab_pin.sym} 980 710 1 0 {name=l17 sig_type=std_logic lab=snhalf}
N 980 770 980 800 {lab=vss}
C {devices/capa.sym} 1060 740 0 0 {name=CW_sp0 m=1 value=1f}
C {devices/lab_pin.sym} 1060 710 1 0 {name=l18 sig_type=std_logic lab=sp0}
N 1060 770 1060 800 {lab=vss}
C {devices/capa.sym} 1140 740 0 0 {name=CW_sp1 m=1 value=1f}
C {devices/lab_pin.sym} 1140 710 1 0 {name=l19 sig_type=std_logic lab=sp1}
N 1140 770 1140 800 {lab=vss}
C {devices/capa.sym} 1220 740 0 0 {name=CW_sp2 m=1 value=2f}
C {devices/lab_pin.sym} 1220 710 1 0 {name=l20 sig_type=std_logic lab=sp2}
N 1220 770 1220 800 {lab=vss}
C {devices/capa.sym} 1300 740 0 0 {name=CW_sp3 m=1 value=3f}
C {devices/lab_pin.sym} 1300 710 1 0 {name=l21 sig_type=std_logic lab=sp3}
N 1300 770 1300 800 {lab=vss}
C {devices/capa.sym} 1380 740 0 0 {name=CW_sp4 m=1 value=5f}
C {devices/lab_pin.sym} 1380 710 1 0 {name=l22 sig_type=std_logic lab=sp4}
N 1380 770 1380 800 {lab=vss}
C {devices/capa.sym} 1460 740 0 0 {name=CW_cp0 m=1 value=1f}
C {devices/lab_pin.sym} 1460 710 1 0 {name=l23 sig_type=std_logic lab=cp0}
N 1460 770 1460 800 {lab=vss}
C {devices/capa.sym} 1540 740 0 0 {name=CW_cp1 m=1 value=1f}
C {devices/lab_pin.sym} 1540 710 1 0 {name=l24 sig_type=std_logic lab=cp1}
N 1540 770 1540 800 {lab=vss}
C {devices/capa.sym} 1620 740 0 0 {name=CW_cp2 m=1 value=1f}
C {devices/lab_pin.sym} 1620 710 1 0 {name=l25 sig_type=std_logic lab=cp2}
N 1620 770 1620 800 {lab=vss}
C {devices/capa.sym} 1700 740 0 0 {name=CW_cp3 m=1 value=2f}
C {devices/lab_pin.sym} 1700 710 1 0 {name=l26 sig_type=std_logic lab=cp3}
N 1700 770 1700 800 {lab=vss}
C {devices/capa.sym} 1780 740 0 0 {name=CW_cp4 m=1 value=2f}
C {devices/lab_pin.sym} 1780 710 1 0 {name=l27 sig_type=std_logic lab=cp4}
N 1780 770 1780 800 {lab=vss}
C {devices/capa.sym} 1860 740 0 0 {name=CW_sn0 m=1 value=1f}
C {devices/lab_pin.sym} 1860 710 1 0 {name=l28 sig_type=std_logic lab=sn0}
N 1860 770 1860 800 {lab=vss}
C {devices/capa.sym} 1940 740 0 0 {name=CW_sn1 m=1 value=1f}
C {devices/lab_pin.sym} 1940 710 1 0 {name=l29 sig_type=std_logic lab=sn1}
N 1940 770 1940 800 {lab=vss}
C {devices/capa.sym} 2020 740 0 0 {name=CW_sn2 m=1 value=2f}
C {devices/lab_pin.sym} 2020 710 1 0 {name=l30 sig_type=std_logic lab=sn2}
N 2020 770 2020 800 {lab=vss}
C {devices/capa.sym} 2100 740 0 0 {name=CW_sn3 m=1 value=3f}
C {devices/lab_pin.sym} 2100 710 1 0 {name=l31 sig_type=std_logic lab=sn3}
N 2100 770 2100 800 {lab=vss}
C {devices/capa.sym} 2180 740 0 0 {name=CW_sn4 m=1 value=5f}
C {devices/lab_pin.sym} 2180 710 1 0 {name=l32 sig_type=std_logic lab=sn4}
N 2180 770 2180 800 {lab=vss}
C {devices/capa.sym} 2260 740 0 0 {name=CW_cn0 m=1 value=1f}
C {devices/lab_pin.sym} 2260 710 1 0 {name=l33 sig_type=std_logic lab=cn0}
N 2260 770 2260 800 {lab=vss}
C {devices/capa.sym} 2340 740 0 0 {name=CW_cn1 m=1 value=1f}
C {devices/lab_pin.sym} 2340 710 1 0 {name=l34 sig_type=std_logic lab=cn1}
N 2340 770 2340 800 {lab=vss}
C {devices/capa.sym} 2420 740 0 0 {name=CW_cn2 m=1 value=1f}
C {devices/lab_pin.sym} 2420 710 1 0 {name=l35 sig_type=std_logic lab=cn2}
N 2420 770 2420 800 {lab=vss}
C {devices/capa.sym} 2500 740 0 0 {name=CW_cn3 m=1 value=2f}
C {devices/lab_pin.sym} 2500 710 1 0 {name=l36 sig_type=std_logic lab=cn3}
N 2500 770 2500 800 {lab=vss}
C {devices/capa.sym} 2580 740 0 0 {name=CW_cn4 m=1 value=2f}
C {devices/lab_pin.sym} 2580 710 1 0 {name=l37 sig_type=std_logic lab=cn4}
N 2580 770 2580 800 {lab=vss}
N -300 800 2580 800 {lab=vss}
C {devices/lab_pin.sym} -300 800 0 0 {name=l38 sig_type=std_logic lab=vss}
N -300 -500 2760 -500 {lab=vdd}
N -300 500 2760 500 {lab=vss}
N 20 -430 20 -500 {lab=vdd}
N 20 -400 40 -400 {lab=vdd}
N 40 -400 40 -500 {lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l39 sig_type=std_logic lab=vbp}
N 20 -370 20 -310 {lab=pref}
C {devices/lab_wire.sym} 20 -340 0 0 {name=l40 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 20 -250 20 -200 {lab=vbp}
C {devices/lab_wire.sym} 20 -225 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 20 -140 20 -60 {lab=iref}
N -120 -60 20 -60 {lab=iref}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
N -20 -280 -60 -280 {lab=iref}
N -60 -280 -60 -60 {lab=iref}
N 320 -430 320 -500 {lab=vdd}
N 320 -400 340 -400 {lab=vdd}
N 340 -400 340 -500 {lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l44 sig_type=std_logic lab=vbp}
N 320 -370 320 -310 {lab=pfeed}
C {devices/lab_wire.sym} 320 -340 0 0 {name=l45 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l47 sig_type=std_logic lab=iref}
N 320 -250 320 -130 {lab=ncref}
C {devices/lab_wire.sym} 320 -160 0 0 {name=l48 sig_type=std_logic lab=ncref}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l49 sig_type=std_logic lab=vss}
N 320 -70 320 250 {lab=vbn}
C {devices/lab_wire.sym} 320 0 0 0 {name=l50 sig_type=std_logic lab=vbn}
N 280 280 260 280 {lab=ncref}
N 260 280 260 -190 {lab=ncref}
N 260 -190 320 -190 {lab=ncref}
C {devices/lab_pin.sym} 320 280 0 1 {name=l51 sig_type=std_logic lab=vss}
N 320 310 320 370 {lab=nref}
C {devices/lab_wire.sym} 320 340 0 0 {name=l52 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 280 400 0 0 {name=l53 sig_type=std_logic lab=vbn}
N 320 430 320 500 {lab=vss}
N 320 400 340 400 {lab=vss}
N 340 400 340 500 {lab=vss}
N 560 -430 560 -500 {lab=vdd}
N 560 -400 580 -400 {lab=vdd}
N 580 -400 580 -500 {lab=vdd}
N 560 -370 560 -310 {lab=plt}
C {devices/lab_wire.sym} 560 -340 0 0 {name=l54 sig_type=std_logic lab=plt}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 520 -280 520 -230 {lab=vcp}
N 520 -400 500 -400 {lab=vcp}
N 500 -400 500 -230 {lab=vcp}
N 500 -230 560 -230 {lab=vcp}
N 560 -250 560 370 {lab=vcp}
C {devices/lab_wire.sym} 560 0 0 0 {name=l56 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l57 sig_type=std_logic lab=vbn}
N 560 430 560 500 {lab=vss}
N 560 400 580 400 {lab=vss}
N 580 400 580 500 {lab=vss}
N 800 -430 800 -500 {lab=vdd}
N 800 -400 820 -400 {lab=vdd}
N 820 -400 820 -500 {lab=vdd}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 800 -370 800 250 {lab=vcn}
C {devices/lab_wire.sym} 800 0 0 0 {name=l59 sig_type=std_logic lab=vcn}
N 760 280 760 230 {lab=vcn}
N 760 400 740 400 {lab=vcn}
N 740 400 740 230 {lab=vcn}
N 740 230 800 230 {lab=vcn}
C {devices/lab_pin.sym} 800 280 0 1 {name=l60 sig_type=std_logic lab=vss}
N 800 310 800 370 {lab=nlt}
C {devices/lab_wire.sym} 800 340 0 0 {name=l61 sig_type=std_logic lab=nlt}
N 800 430 800 500 {lab=vss}
N 800 400 820 400 {lab=vss}
N 820 400 820 500 {lab=vss}
N 1120 -430 1120 -500 {lab=vdd}
N 1120 -400 1140 -400 {lab=vdd}
N 1140 -400 1140 -500 {lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l62 sig_type=std_logic lab=vbp}
N 1120 -370 1120 -310 {lab=phalf}
C {devices/lab_wire.sym} 1120 -340 0 0 {name=l63 sig_type=std_logic lab=phalf}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1120 -250 1120 -190 {lab=sphalf}
C {devices/lab_wire.sym} 1120 -220 0 0 {name=l66 sig_type=std_logic lab=sphalf}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1120 -130 1120 -80 {lab=pbus}
N 1120 -80 2740 -80 {lab=pbus}
C {devices/lab_wire.sym} 1900 -80 0 0 {name=l69 sig_type=std_logic lab=pbus}
N 1360 -430 1360 -500 {lab=vdd}
N 1360 -400 1380 -400 {lab=vdd}
N 1380 -400 1380 -500 {lab=vdd}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l70 sig_type=std_logic lab=vbp}
N 1360 -370 1360 -310 {lab=sp0}
C {devices/lab_wire.sym} 1360 -340 0 0 {name=l71 sig_type=std_logic lab=sp0}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l72 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 1360 -250 1360 -190 {lab=cp0}
N 1360 -220 1460 -220 {lab=cp0}
N 1460 -220 1460 -190 {lab=cp0}
C {devices/lab_wire.sym} 1390 -220 0 0 {name=l74 sig_type=std_logic lab=cp0}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l75 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1360 -160 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1360 -130 1360 -80 {lab=pbus}
C {devices/lab_pin.sym} 1460 -160 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -130 1 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -160 0 1 {name=l79 sig_type=std_logic lab=d0}
N 1600 -430 1600 -500 {lab=vdd}
N 1600 -400 1620 -400 {lab=vdd}
N 1620 -400 1620 -500 {lab=vdd}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l80 sig_type=std_logic lab=vbp}
N 1600 -370 1600 -310 {lab=sp1}
C {devices/lab_wire.sym} 1600 -340 0 0 {name=l81 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 1560 -280 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1600 -250 1600 -190 {lab=cp1}
N 1600 -220 1700 -220 {lab=cp1}
N 1700 -220 1700 -190 {lab=cp1}
C {devices/lab_wire.sym} 1630 -220 0 0 {name=l84 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 1560 -160 0 0 {name=l85 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1600 -160 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 1600 -130 1600 -80 {lab=pbus}
C {devices/lab_pin.sym} 1700 -160 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -130 1 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -160 0 1 {name=l89 sig_type=std_logic lab=d1}
N 1840 -430 1840 -500 {lab=vdd}
N 1840 -400 1860 -400 {lab=vdd}
N 1860 -400 1860 -500 {lab=vdd}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l90 sig_type=std_logic lab=vbp}
N 1840 -370 1840 -310 {lab=sp2}
C {devices/lab_wire.sym} 1840 -340 0 0 {name=l91 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l92 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1840 -280 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 1840 -250 1840 -190 {lab=cp2}
N 1840 -220 1940 -220 {lab=cp2}
N 1940 -220 1940 -190 {lab=cp2}
C {devices/lab_wire.sym} 1870 -220 0 0 {name=l94 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=l95 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 1840 -130 1840 -80 {lab=pbus}
C {devices/lab_pin.sym} 1940 -160 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -130 1 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -160 0 1 {name=l99 sig_type=std_logic lab=d2}
N 2080 -430 2080 -500 {lab=vdd}
N 2080 -400 2100 -400 {lab=vdd}
N 2100 -400 2100 -500 {lab=vdd}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l100 sig_type=std_logic lab=vbp}
N 2080 -370 2080 -310 {lab=sp3}
C {devices/lab_wire.sym} 2080 -340 0 0 {name=l101 sig_type=std_logic lab=sp3}
C {devices/lab_pin.sym} 2040 -280 0 0 {name=l102 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2080 -280 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 2080 -250 2080 -190 {lab=cp3}
N 2080 -220 2180 -220 {lab=cp3}
N 2180 -220 2180 -190 {lab=cp3}
C {devices/lab_wire.sym} 2110 -220 0 0 {name=l104 sig_type=std_logic lab=cp3}
C {devices/lab_pin.sym} 2040 -160 0 0 {name=l105 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 2080 -130 2080 -80 {lab=pbus}
C {devices/lab_pin.sym} 2180 -160 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -130 1 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l109 sig_type=std_logic lab=d3}
N 2320 -430 2320 -500 {lab=vdd}
N 2320 -400 2340 -400 {lab=vdd}
N 2340 -400 2340 -500 {lab=vdd}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l110 sig_type=std_logic lab=vbp}
N 2320 -370 2320 -310 {lab=sp4}
C {devices/lab_wire.sym} 2320 -340 0 0 {name=l111 sig_type=std_logic lab=sp4}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l112 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 2320 -250 2320 -190 {lab=cp4}
N 2320 -220 2420 -220 {lab=cp4}
N 2420 -220 2420 -190 {lab=cp4}
C {devices/lab_wire.sym} 2350 -220 0 0 {name=l114 sig_type=std_logic lab=cp4}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l115 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 2320 -130 2320 -80 {lab=pbus}
C {devices/lab_pin.sym} 2420 -160 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -130 1 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 -160 0 1 {name=l119 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2540 -50 0 0 {name=l120 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -20 1 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 -50 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 2700 -50 2700 50 {lab=db5}
N 2700 0 2680 0 {lab=db5}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l124 sig_type=std_logic lab=db5}
N 2740 -20 2740 20 {lab=out}
N 2740 0 2900 0 {lab=out}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l125 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l126 sig_type=std_logic lab=vss}
N 1120 130 1120 80 {lab=nbus}
N 1120 80 2740 80 {lab=nbus}
C {devices/lab_wire.sym} 1900 80 0 0 {name=l127 sig_type=std_logic lab=nbus}
N 1120 190 1120 250 {lab=snhalf}
C {devices/lab_wire.sym} 1120 220 0 0 {name=l128 sig_type=std_logic lab=snhalf}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l130 sig_type=std_logic lab=vss}
N 1120 310 1120 370 {lab=nhalf}
C {devices/lab_wire.sym} 1120 340 0 0 {name=l131 sig_type=std_logic lab=nhalf}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l132 sig_type=std_logic lab=vbn}
N 1120 430 1120 500 {lab=vss}
N 1120 400 1140 400 {lab=vss}
N 1140 400 1140 500 {lab=vss}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l133 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1360 160 0 1 {name=l134 sig_type=std_logic lab=vss}
N 1360 130 1360 80 {lab=nbus}
N 1460 130 1460 160 {lab=vdd}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l136 sig_type=std_logic lab=db0}
N 1360 250 1360 190 {lab=cn0}
N 1360 220 1460 220 {lab=cn0}
N 1460 220 1460 190 {lab=cn0}
C {devices/lab_wire.sym} 1390 220 0 0 {name=l137 sig_type=std_logic lab=cn0}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l138 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1360 280 0 1 {name=l139 sig_type=std_logic lab=vss}
N 1360 310 1360 370 {lab=sn0}
C {devices/lab_wire.sym} 1360 340 0 0 {name=l140 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l141 sig_type=std_logic lab=vbn}
N 1360 430 1360 500 {lab=vss}
N 1360 400 1380 400 {lab=vss}
N 1380 400 1380 500 {lab=vss}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l142 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1600 160 0 1 {name=l143 sig_type=std_logic lab=vss}
N 1600 130 1600 80 {lab=nbus}
N 1700 130 1700 160 {lab=vdd}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 160 0 1 {name=l145 sig_type=std_logic lab=db1}
N 1600 250 1600 190 {lab=cn1}
N 1600 220 1700 220 {lab=cn1}
N 1700 220 1700 190 {lab=cn1}
C {devices/lab_wire.sym} 1630 220 0 0 {name=l146 sig_type=std_logic lab=cn1}
C {devices/lab_pin.sym} 1560 280 0 0 {name=l147 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l148 sig_type=std_logic lab=vss}
N 1600 310 1600 370 {lab=sn1}
C {devices/lab_wire.sym} 1600 340 0 0 {name=l149 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l150 sig_type=std_logic lab=vbn}
N 1600 430 1600 500 {lab=vss}
N 1600 400 1620 400 {lab=vss}
N 1620 400 1620 500 {lab=vss}
C {devices/lab_pin.sym} 1800 160 0 0 {name=l151 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1840 160 0 1 {name=l152 sig_type=std_logic lab=vss}
N 1840 130 1840 80 {lab=nbus}
N 1940 130 1940 160 {lab=vdd}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l154 sig_type=std_logic lab=db2}
N 1840 250 1840 190 {lab=cn2}
N 1840 220 1940 220 {lab=cn2}
N 1940 220 1940 190 {lab=cn2}
C {devices/lab_wire.sym} 1870 220 0 0 {name=l155 sig_type=std_logic lab=cn2}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l156 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1840 280 0 1 {name=l157 sig_type=std_logic lab=vss}
N 1840 310 1840 370 {lab=sn2}
C {devices/lab_wire.sym} 1840 340 0 0 {name=l158 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l159 sig_type=std_logic lab=vbn}
N 1840 430 1840 500 {lab=vss}
N 1840 400 1860 400 {lab=vss}
N 1860 400 1860 500 {lab=vss}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l160 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l161 sig_type=std_logic lab=vss}
N 2080 130 2080 80 {lab=nbus}
N 2180 130 2180 160 {lab=vdd}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l163 sig_type=std_logic lab=db3}
N 2080 250 2080 190 {lab=cn3}
N 2080 220 2180 220 {lab=cn3}
N 2180 220 2180 190 {lab=cn3}
C {devices/lab_wire.sym} 2110 220 0 0 {name=l164 sig_type=std_logic lab=cn3}
C {devices/lab_pin.sym} 2040 280 0 0 {name=l165 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2080 280 0 1 {name=l166 sig_type=std_logic lab=vss}
N 2080 310 2080 370 {lab=sn3}
C {devices/lab_wire.sym} 2080 340 0 0 {name=l167 sig_type=std_logic lab=sn3}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l168 sig_type=std_logic lab=vbn}
N 2080 430 2080 500 {lab=vss}
N 2080 400 2100 400 {lab=vss}
N 2100 400 2100 500 {lab=vss}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l169 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l170 sig_type=std_logic lab=vss}
N 2320 130 2320 80 {lab=nbus}
N 2420 130 2420 160 {lab=vdd}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l172 sig_type=std_logic lab=db4}
N 2320 250 2320 190 {lab=cn4}
N 2320 220 2420 220 {lab=cn4}
N 2420 220 2420 190 {lab=cn4}
C {devices/lab_wire.sym} 2350 220 0 0 {name=l173 sig_type=std_logic lab=cn4}
C {devices/lab_pin.sym} 2280 280 0 0 {name=l174 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l175 sig_type=std_logic lab=vss}
N 2320 310 2320 370 {lab=sn4}
C {devices/lab_wire.sym} 2320 340 0 0 {name=l176 sig_type=std_logic lab=sn4}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l177 sig_type=std_logic lab=vbn}
N 2320 430 2320 500 {lab=vss}
N 2320 400 2340 400 {lab=vss}
N 2340 400 2340 500 {lab=vss}
C {devices/lab_pin.sym} 2740 50 0 1 {name=l178 sig_type=std_logic lab=vss}
N 2620 50 2700 50 {lab=db5}
N 2580 20 2580 50 {lab=vdd}
C {devices/lab_pin.sym} 2580 20 3 0 {name=l179 sig_type=std_logic lab=vdd}
