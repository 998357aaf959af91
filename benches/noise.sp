* input-referred noise of the load current at zero input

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
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* noiseless drive, no resistor beside the sources
ipix colfar 0 {iq}
iin 0 colfar dc 0 ac 1

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f
hsense sense 0 vsense 1

* CONTROL
.control
set num_threads=1
noise v(sense) iin dec 20 10 20meg 1
setplot noise2
let in_rms = inoise_total*1e9
echo "in_rms_na = $&in_rms"

* GROUPS
let part = inoise_total.m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5^2
let group = sqrt(part)*1e9
echo "noise_in_dev_na = $&group"

let part = inoise_total.m.xdut.xamp.xmnr.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xamp.xmpr.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmprep.msky130_fd_pr__pfet_g5v0d10v5^2
let group = sqrt(part)*1e9
echo "noise_replica_na = $&group"

let part = inoise_total.m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xamp.xmpci.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total_r.xdut.xamp.xrp.rbody^2
foreach dev xmpu1 xmpu2 xmpu3 xmpu4 xmpu5 xmpu6 xmpu7 xmpu8 xmpc1 xmpc2 xmpc3 xmpc4 xmpc5 xmpc6 xmpc7 xmpc8
  let part = part + inoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_g5v0d10v5^2
end
let group = sqrt(part)*1e9
echo "noise_mirror_p_na = $&group"

let part = inoise_total.m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xamp.xmnci.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total_r.xdut.xamp.xrn.rbody^2
foreach dev xmnu1 xmnu2 xmnu3 xmnu4 xmnu5 xmnu6 xmnu7 xmnu8 xmnc1 xmnc2 xmnc3 xmnc4 xmnc5 xmnc6 xmnc7 xmnc8
  let part = part + inoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_g5v0d10v5^2
end
let group = sqrt(part)*1e9
echo "noise_mirror_n_na = $&group"

let part = inoise_total.m.xdut.xdark.xmps.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xdark.xmpsc.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmpref.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmprefc.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total_r.xdut.xbias.xrf.rbody^2
let group = sqrt(part)*1e9
echo "noise_dark_na = $&group"

let part = inoise_total.m.xdut.xbias.xmpcp.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmncp.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmpcn.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmncn.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmpbn.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmnbn.msky130_fd_pr__nfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmpbc.msky130_fd_pr__pfet_g5v0d10v5^2 + inoise_total.m.xdut.xbias.xmnbc.msky130_fd_pr__nfet_g5v0d10v5^2
let group = sqrt(part)*1e9
echo "noise_cascode_bias_na = $&group"

let group = inoise_total_r.xdut.xload.xr1.rbody*1e9
echo "noise_load_na = $&group"
.endc
.end
