v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 0 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 420 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -140 0 1 {name=p3 lab=vlogic}
C {devices/iopin.sym} -120 140 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MAP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {thick oxide for a 3.6 V gate} -60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MAN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MBP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
T {second stage keeps cmp true} 200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MBN W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/capa.sym} 120 50 0 0 {name=CWMID m=1 value=1f}
T {wire load} 130 100 0 0 0.2 0.2 {}
N -120 -140 360 -140 {lab=vlogic}
N -120 140 360 140 {lab=vss}
N 20 -90 20 -140 {lab=vlogic}
N 20 -60 40 -60 {lab=vlogic}
N 40 -60 40 -140 {lab=vlogic}
N 20 90 20 140 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 140 {lab=vss}
N -20 -60 -20 60 {lab=in}
N -120 0 -20 0 {lab=in}
N 20 -30 20 30 {lab=mid}
N 20 0 220 0 {lab=mid}
N 120 0 120 20 {lab=mid}
N 120 80 120 140 {lab=vss}
N 220 -60 220 60 {lab=mid}
N 260 -90 260 -140 {lab=vlogic}
N 260 -60 280 -60 {lab=vlogic}
N 280 -60 280 -140 {lab=vlogic}
N 260 90 260 140 {lab=vss}
N 260 60 280 60 {lab=vss}
N 280 60 280 140 {lab=vss}
N 260 -30 260 30 {lab=out}
N 260 0 420 0 {lab=out}
C {devices/lab_wire.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=mid}
