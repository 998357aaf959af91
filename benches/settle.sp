* amp settling after input current steps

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

* pixel: the dark level plus iin, both drawn from the far end
ipix colfar 0 {iq}
iin colfar isrc pwl(0 0 1u 0 1.001u 5u 2u 5u 2.001u -5u 3u -5u 3.001u 0 4u 0 4.001u -5u 5u -5u 5.001u 5u 6u 5u 6.001u 0)
vin isrc 0 0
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
set wr_singlescale
save i(vsense) i(vin)
tran 1n 7u 0 1n
let iin = i(vin)
let iload = i(vsense)
wrdata settle.txt iin iload

.endc
.end
