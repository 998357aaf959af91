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

* calibration mode from 0.1 us, 400 ns ahead of the first strobe, from 1.8 V
* logic through the cal shifter
vcal calsrc 0 pwl(0 0 0.1u 0 0.101u {vlogic})
rcal calsrc calin 1k
xshift calin en enb vlog vddl 0 level_up
cen en 0 10f
cenb enb 0 5f

* strobe from 1.8 V logic, straight into the latch
vstb stbsrc 0 pulse(0 {vlogic} {tfirst - 0.5n} 1n 1n 49n {tperiod})
rstb stbsrc strobe 1k
cstrobe strobe 0 10f

* BIAS
.include $ROOT/benches/comparator_bias.spice
xbias nbias ncas en enb vbias 0 comparator_bias

* DUT
xdut inp vmid strobe en q vddc vlog nbias ncas 0 comparator

* next stage
xdown q cmp vlog 0 level_down
ccmp cmp 0 5f
