v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads and well capacitance come from the extracted layout} -520 -760 0 0 0.3 0.3 {}
T {P HALF} -520 -700 0 0 0.4 0.4 {}
T {N HALF} -520 560 0 0 0.4 0.4 {}
T {INPUT GATE REPLICA} -520 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=col}
C {devices/iopin.sym} 760 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -500 -260 0 1 {name=p3 lab=vgn}
C {devices/iopin.sym} -500 260 0 1 {name=p4 lab=vgp}
C {devices/iopin.sym} -500 0 0 1 {name=p5 lab=repm}
C {devices/iopin.sym} 460 -400 0 1 {name=p6 lab=vcp}
C {devices/iopin.sym} 460 400 0 1 {name=p7 lab=vcn}
C {devices/iopin.sym} -120 -400 0 1 {name=p8 lab=vcpi}
C {devices/iopin.sym} -120 400 0 1 {name=p9 lab=vcni}
C {devices/iopin.sym} 20 -620 3 0 {name=p10 lab=vddi}
C {devices/iopin.sym} 300 -620 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -60 620 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -260 0 0 {name=MNI W=45 L=1 nf=5 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {near weak inversion for gm, p-well on col} -380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPCI W=39 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {input-side cascode as in the array, on its own gate line} -380 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -520 0 1 {name=MPD W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit near gm/Id 8, 33 um2 for matching,
source on its own pin} -380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 230 -425 2 0 {name=RP[1..12] L=11.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {compensation, see notes: strips in series,
each with its contact head, as drawn} 300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -520 0 0 {name=MPU[1..8] W=12.3 L=2.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit, sized as the diode} 640 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -400 0 0 {name=MPC[1..8] W=39 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit cascode} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MPI W=75 L=1 nf=10 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {near weak inversion for gm, n-well on col} -380 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MNCI W=18 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {input-side cascode as in the array, on its own gate line} -380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 520 0 1 {name=MND W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit near gm/Id 8, 15 um2 for matching} -380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 230 425 0 1 {name=RN[1..10] L=10.0 model=res_high_po_0p69 spiceprefix=X mult=1}
T {compensation, see notes: strips in series,
each with its contact head, as drawn} 300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 520 0 0 {name=MNU[1..8] W=5.4 L=2.8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit, sized as the diode} 640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MNC[1..8] W=18 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {unit cascode} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -120 0 0 {name=MNR W=45 L=1 nf=5 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
T {replica of MNI} -230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -340 120 0 0 {name=MPR W=75 L=1 nf=10 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
T {replica of MPI} -230 130 0 0 0.2 0.2 {}
N 300 -620 600 -620 {lab=vdd}
N -60 620 600 620 {lab=vss}
N 20 -550 20 -620 {lab=vddi}
N 20 -490 20 -430 {lab=xp}
N 20 -520 0 -520 {lab=vdd}
C {devices/lab_pin.sym} 0 -520 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -400 40 -400 {lab=vdd}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -20 -400 -120 -400 {lab=vcpi}
N 20 -370 20 -290 {lab=ap}
N 20 -330 160 -330 {lab=ap}
N 250 -425 270 -425 {lab=vss}
C {devices/lab_pin.sym} 270 -425 0 1 {name=l3 sig_type=std_logic lab=vss}
N 60 -520 500 -520 {lab=gp}
N 540 -550 540 -620 {lab=vdd}
N 540 -520 580 -520 {lab=vdd}
N 580 -520 580 -620 {lab=vdd}
N 540 -490 540 -430 {lab=yp[1..8] bus=true}
N 500 -400 460 -400 {lab=vcp}
N 540 -400 560 -400 {lab=vdd}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 540 -370 540 370 {lab=out}
N 540 0 760 0 {lab=out}
N 20 -260 60 -260 {lab=col}
N 60 -260 60 -230 {lab=col}
N 60 -230 20 -230 {lab=col}
N 20 -230 20 230 {lab=col}
N -200 0 20 0 {lab=col}
N 20 260 60 260 {lab=col}
N 60 260 60 230 {lab=col}
N 60 230 20 230 {lab=col}
N 20 290 20 370 {lab=an}
N 20 330 160 330 {lab=an}
N 250 425 270 425 {lab=vss}
C {devices/lab_pin.sym} 270 425 0 1 {name=l5 sig_type=std_logic lab=vss}
N -20 400 -120 400 {lab=vcni}
N 20 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 430 20 490 {lab=xn}
N 20 550 20 620 {lab=vss}
N 20 520 0 520 {lab=vss}
N 0 520 0 620 {lab=vss}
N 60 520 500 520 {lab=gn}
N 540 550 540 620 {lab=vss}
N 540 520 580 520 {lab=vss}
N 580 520 580 620 {lab=vss}
N 540 430 540 490 {lab=yn[1..8] bus=true}
N 500 400 460 400 {lab=vcn}
N 540 400 560 400 {lab=vss}
C {devices/lab_pin.sym} 560 400 0 1 {name=l7 sig_type=std_logic lab=vss}
N -360 -120 -360 -150 {lab=vgn}
N -360 -150 -320 -150 {lab=vgn}
N -320 -150 -320 -260 {lab=vgn}
N -500 -260 -20 -260 {lab=vgn}
N -320 -90 -320 90 {lab=repm}
N -500 0 -320 0 {lab=repm}
N -320 -120 -290 -120 {lab=repm}
N -290 -120 -290 -90 {lab=repm}
N -290 -90 -320 -90 {lab=repm}
N -320 120 -290 120 {lab=repm}
N -290 120 -290 90 {lab=repm}
N -290 90 -320 90 {lab=repm}
N -360 120 -360 150 {lab=vgp}
N -360 150 -320 150 {lab=vgp}
N -320 150 -320 260 {lab=vgp}
N -500 260 -20 260 {lab=vgp}
C {devices/lab_wire.sym} 20 -460 0 0 {name=l8 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 100 -330 0 0 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_wire.sym} 340 -520 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} 540 -460 0 0 {name=l11 sig_type=std_logic lab=yp[1..8]}
C {devices/lab_wire.sym} 100 330 0 0 {name=l12 sig_type=std_logic lab=an}
C {devices/lab_wire.sym} 20 460 0 0 {name=l13 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 340 520 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} 540 460 0 0 {name=l15 sig_type=std_logic lab=yn[1..8]}
C {devices/lab_pin.sym} 230 -455 0 1 {name=l16 sig_type=std_logic lab=gp,rps[1..11]}
C {devices/lab_pin.sym} 230 -395 0 1 {name=l17 sig_type=std_logic lab=rps[1..11],ap}
C {devices/lab_pin.sym} 230 395 0 1 {name=l18 sig_type=std_logic lab=rns[1..9],an}
C {devices/lab_pin.sym} 230 455 0 1 {name=l19 sig_type=std_logic lab=gn,rns[1..9]}
T {NEUTRALISING COUPLING, drawn as wiring, not a device:
interleaved metal2 combs in layout/amp.tcl put about 5.6 fF
(extracted) from out to vgp. The output's swing, opposite to
the column's, returns the charge that the input devices' gates
put on vgp, so that vgp does not drag col. See the notes.} 600 140 0 0 0.25 0.25 {}
