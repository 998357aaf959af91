* window follower loop gain, with the amplifier, bias, dark source and trim DAC at rest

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

* SHIFTED LEVELS
* Trim code 32 and cal low, as the level shifters hold them in read mode.
vhigh high 0 {vdd}
rd5 high d5 1k
rdb5 db5 0 1k
rd4 d4 0 1k
rdb4 high db4 1k
rd3 d3 0 1k
rdb3 high db3 1k
rd2 d2 0 1k
rdb2 high db2 1k
rd1 d1 0 1k
rdb1 high db1 1k
rd0 d0 0 1k
rdb0 high db0 1k
rcalh calh 0 1k
rcalhb high calhb 1k

* COLUMN LINE
.include $ROOT/benches/column_line.spice
xline colnear colfar line
vzin colnear col 0

* PIXEL
* The selected row draws the dark level from the far end, iin is pushed in.
ipix colfar 0 {iq}
iin 0 colfar dc 0
rpix colfar 0 100meg

* NEIGHBOURS
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/dark_source.spice
.include $ROOT/build/netlist/trim_dac.spice
.include $ROOT/build/netlist/rload.spice
xbias iref vbp vbpc vgn vgp repm repm_sense vcp vcn vcpi vcni idac icmp vdd 0 bias
xdark col calh calhb vbp vbpc vdd 0 dark_source
xdac out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 idac vdd 0 trim_dac
xload out vload 0 rload
vsense vload vmid 0
ccmp out 0 5f

* LOOP BREAK
* The follower senses repm through a 1 TH choke, so the operating point is the
* closed loop's, and the test signal enters the sense input through 1 TF.
lbreak repm repm_sense 1e12
cinject repm_sense inject 1e12
vinject inject 0 dc 0 ac 1

* DUT
xamp col out vgn vgp repm vcp vcn vcpi vcni vddi vdd 0 amp
vsense_in vdd vddi 0

* WIRE LOAD
* routing between the blocks, as estimated in the channel top
cwout out 0 20f
cwcol col 0 10f
cwvgn vgn 0 5f
cwvgp vgp 0 5f
cwrepm repm 0 5f
cwvcp vcp 0 5f
cwvcn vcn 0 5f
cwvcpi vcpi 0 5f
cwvcni vcni 0 5f
cwvbp vbp 0 5f
cwvbpc vbpc 0 5f
cwidac idac 0 5f
cwicmp icmp 0 10f
cwcalh calh 0 10f
cwcalhb calhb 0 5f

* CONTROL
.control
set num_threads=1
save v(repm) v(repm_sense)
op
let repm_v = v(repm)
echo "repm_v = $&repm_v"
ac dec 40 1k 1g
let loop = -v(repm)/v(repm_sense)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let dc_gain_db = loop_db[0]
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity
let pm_deg = 180 + phase_unity
let unity_mhz = unity/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
