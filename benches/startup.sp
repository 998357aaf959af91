* class AB bias start-up from a supply ramp

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u

* FORCE
vdd vdd 0 pwl(0 0 10u {vdd})
vmidsrc vmidsrc 0 pwl(0 0 10u {vdd/2})
rmid vmidsrc vmid 200
iref iref 0 pwl(0 0 10u {iq})
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
vlogic_supply vlogic 0 pwl(0 0 10u {vlogic})
vcode5 code5_source 0 pwl(0 0 10u {vlogic})
rcode5 code5_source code5 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k
vcal cal_source 0 0
rcal cal_source cal 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: the dark level plus iin, both drawn from the far end
ipix colfar 0 pwl(0 0 10u {iq})
iin colfar 0 0
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
save @m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 20u 0 10n
meas tran iq_n find @m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[id] at=20u
meas tran iq_p find @m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[id] at=20u
let iq = iq_n*1e6
let iqp = abs(iq_p)*1e6
echo "iq_ua = $&iq"
echo "iq_p_ua = $&iqp"
.endc
.end
