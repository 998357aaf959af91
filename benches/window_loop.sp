* window follower loop gain, with the amplifier, bank, column bias, dark source and trim DAC at rest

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
.include $ROOT/build/netlist/bank.spice
.include $ROOT/build/netlist/column_bias.spice
.include $ROOT/build/netlist/dark_source.spice
.include $ROOT/build/netlist/trim_dac.spice
.include $ROOT/build/netlist/rload.spice
xbank iref ibias
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbpc repm
+ repm_sense vdd 0 bank
xbias ibias vbpc vbp vgn vgp repm vcp vcn vcpi vcni idac icmp vdd 0 column_bias
xdark col 0 calh calhb vbp vbpc vdd 0 dark_source
xdac out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 idac vdd 0 trim_dac
xload out vload 0 rload
vsense vload vmid 0
ccmp out 0 5f

* OTHER COLUMNS
* The bank's other 63 columns load repm with their decoupling and their replica
* diodes, whose gate lines are decoupled and fed as in column_bias, so the
* follower also carries their source and sink mismatch. The load joins repm
* through rjoin, which is opened for the first run.
rjoin repm repm63 1e12
xcrm63 repm63 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=63 m=63
xmnr63 vgn63 vgn63 repm63 repm63 sky130_fd_pr__nfet_g5v0d10v5 W=45 L=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 m=63
xmpr63 vgp63 vgp63 repm63 repm63 sky130_fd_pr__pfet_g5v0d10v5 W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 m=63
xmprep63 vgn63 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8.4 L=20 nf=1 ad=2.44 as=2.44 pd=17.38 ps=17.38 m=63
xmpsr63 vbs63 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 m=63
xmnsr63 vbs63 vbs63 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=63
xmnsink63 vgp63 vbs63 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=63
xcgn63 vgn63 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=63 m=63
xcgp63 vgp63 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=63 m=63
xcgnp63 vgn63 vgp63 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=63 m=63
xcbs63 vbs63 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=63 m=63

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

* 64 COLUMNS
alter rjoin resistance = 1m
op
let repm64_v = v(repm)
echo "repm_64_v = $&repm64_v"
ac dec 40 1k 1g
let loop = -v(repm)/v(repm_sense)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let dc_gain_db = loop_db[0]
echo "dc_gain_64_db = $&dc_gain_db"
* A follower driven to its rail by the columns' summed mismatch has no loop gain
* left, so there is no crossing to measure and no margin is printed.
if dc_gain_db > 0
  meas ac unity64 when loop_db=0 fall=1
  meas ac phase64 find loop_phase at=unity64
  let pm64 = 180 + phase64
  let unity_mhz = unity64/1e6
  echo "unity_64_mhz = $&unity_mhz"
  echo "pm_64_deg = $&pm64"
end
.endc
.end
