* OPTIONS
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* PARAMETERS
* Strobe k rises at tfirst + k * tperiod and sees out - vmid on a ramp from
* -span to +span, at its k-th of nstrobe equal steps. span and nstrobe are
* set in front of this circuit.
.param tfirst=0.5u tperiod=100n
.param tramp_start={tfirst - tperiod / 2}
.param tramp_end={tfirst + (nstrobe - 0.5) * tperiod}

* FORCE
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vlog vlog 0 {vlogic}
vbias vbias 0 {vdd}

* system reference vmid through its source impedance
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200

* out driven through the load from a ramp about vmid
vdrive vdrive 0 {vdd/2}
vramp vset vdrive pwl(0 {-span} {tramp_start} {-span} {tramp_end} {span})
rset vset vfar 200
xload out vfar 0 rload
cout out 0 0.3p
vsense_inp out inp 0

* calibration mode from 0.1 us, 400 ns ahead of the first strobe
ven ensrc 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren ensrc en 1k

* strobe from 1.8 V logic through a level shifter
vstb stbsrc 0 pulse(0 {vlogic} {tfirst - 0.5n} 1n 1n 49n {tperiod})
rstb stbsrc stbin 1k
xshift stbin strobe strobeb vlog vddl 0 level_up
cstrobeb strobeb 0 5f

* bias block sink, an NMOS mirror drain with 100 MOhm beside it
ibref vbias nref 2u
xmref nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rleak ibias 0 100Meg
cibias ibias 0 20f

* DUT
xdut inp vmid strobe en q vddc ibias 0 comparator

* next stage
xdown q cmp vlog 0 level_down
ccmp cmp 0 5f
