model small-signal current gain

* OPTIONS
.option gmin=1e-15

* FORCE
vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200
iref iref 0 5u
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: the dark level drawn from the far end, iin drawn as well
ipix colfar 0 5u
iin colfar 0 dc 0 ac 1
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
set wr_singlescale
save i(vsense)
ac dec 40 10k 200meg
let response = i(vsense)
let magnitude = mag(response)
let phase = 180 / pi * cph(response)
wrdata ac_response.txt magnitude phase
.endc
.end
