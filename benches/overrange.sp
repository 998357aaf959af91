* amp recovery from an over-range input current

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u
.param over=10u
.param hold=1u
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

* Pixel: the dark level plus iin, both drawn from the far end. After a
* settled microsecond at zero the input goes to +10 uA (a pixel current of
* 15 uA, where out clips at the supply) for hold, then steps to 0; later it
* goes back to +10 uA for hold and steps to -5 uA. Every edge takes 1 ns,
* and each plateau after an over-range is long enough to end settled.
ipix colfar 0 {iq}
iin colfar isrc dc 0 pwl(0 0 1u 0 {1u + 1n} {over}
+ {1u + hold} {over} {1u + hold + 1n} 0
+ {1u + hold + plateau} 0 {1u + hold + plateau + 1n} {over}
+ {1u + 2*hold + plateau} {over} {1u + 2*hold + plateau + 1n} -5u)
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
save i(vsense) i(vin) v(out)

* settled load current at each input level, the over-range one clipped
dc iin -5u 10u 5u
let iload = i(vsense)
wrdata overrange_final.txt iload

* the run ends with the last plateau: 1 us, two over-ranges and two plateaus;
* out_clip_v is the highest out, where it clips
tran 1n 11u 0 1n
let iin = i(vin)
let iload = i(vsense)
wrdata overrange.txt iin iload
let clip = vecmax(v(out))
echo "out_clip_v = $&clip"
.endc
.end
