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
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: the dark level plus iin, both drawn from the far end and sensed
vpixel colfar pixel 0
ipix pixel 0 {iq}
iin pixel 0 0
rpix pixel 0 100meg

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
save i(vdd) i(vpixel)
tran 1n 3u 0 2n
meas tran ivdd avg i(vdd) from=2u to=3u
meas tran ipixel avg i(vpixel) from=2u to=3u
* the current that the pixel draws is excluded
let idd = (abs(ivdd) - ipixel)*1e6
let pixel = ipixel*1e6
echo "pixel_ua = $&pixel"
echo "idd_ua = $&idd"
.endc
.end
