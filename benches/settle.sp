* amp settling after input current steps

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u
.param plateau=4u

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

* Pixel: the dark level plus iin, both drawn from the far end. The six
* steps among -5, 0 and +5 uA follow a settled microsecond at zero, and
* each plateau is long enough to end settled.
ipix colfar 0 {iq}
iin colfar isrc dc 0 pwl(0 0 1u 0 {1u + 1n} 5u
+ {1u + plateau} 5u {1u + plateau + 1n} -5u
+ {1u + 2*plateau} -5u {1u + 2*plateau + 1n} 0
+ {1u + 3*plateau} 0 {1u + 3*plateau + 1n} -5u
+ {1u + 4*plateau} -5u {1u + 4*plateau + 1n} 5u
+ {1u + 5*plateau} 5u {1u + 5*plateau + 1n} 0)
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

* settled load current at each input level
dc iin -5u 5u 5u
let iload = i(vsense)
wrdata settle_final.txt iload

* the run ends with the last plateau, 1 us plus six plateaus
tran 1n 25u 0 1n
let iin = i(vin)
let iload = i(vsense)
wrdata settle.txt iin iload
.endc
.end
