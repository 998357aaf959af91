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
.endc
.end
