* supply current in read mode at zero input

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u

* FORCE
vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200
iref iref 0 {iq}
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
vlogic_supply vlogic 0 {vlogic}
vcode5 code5_source 0 {vlogic}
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
ipix colfar 0 {iq}
iin colfar 0 0
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vlogic 0 channel
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
save i(vdd) @m.xdut.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1n 3u 0 2n
meas tran ivdd avg i(vdd) from=2u to=3u
meas tran idark avg @m.xdut.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id] from=2u to=3u
let idd = (abs(ivdd) - abs(idark))*1e6
let dark = abs(idark)*1e6
echo "dark_ua = $&dark"
echo "idd_ua = $&idd"
.endc
.end
