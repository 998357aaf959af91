* amp alone: current gain bandwidth into its load, with bank, column bias, dark source and trim DAC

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
iin 0 colfar dc 0 ac 1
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
+ repm vdd 0 bank
xbias ibias vbpc vbp vgn vgp repm vcp vcn vcpi vcni idac icmp vdd 0 column_bias
xdark col 0 calh calhb vbp vbpc vdd 0 dark_source
xdac out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 idac vdd 0 trim_dac
xload out vload 0 rload
vsense vload vmid 0
ccmp out 0 5f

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
save i(vsense) i(vsense_in) v(col) v(out)
op
let iq_ua = i(vsense_in)*1e6
let col_v = v(col)
echo "iq_ua = $&iq_ua"
echo "col_v = $&col_v"
ac dec 40 10k 200meg
let gain = mag(i(vsense))
let low = gain[0]
let peak = vecmax(gain)/low
let peaking = 20*log10(peak)
if peaking < 0
  let peaking = 0
end
let edge = low/sqrt(2)
meas ac f3db when gain=edge fall=1
let bw = f3db/1e6
let low_gain = low
echo "low_gain = $&low_gain"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
