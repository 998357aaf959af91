static trim code sweep of the channel in calibration mode

* OPTIONS
.option gmin=1e-15

* FORCE
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
vmid_source vmid_source 0 {vdd/2}
rvmid vmid_source vmid 200
vsense vmid_channel vmid 0
iref iref 0 5u
rref iref 0 100meg

* calibration held, strobe low, every row deselected as during a calibration
vcal cal_source 0 {vlogic}
rcal cal_source cal 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k
vcode5 code5_source 0 {vlogic}
rcode5 code5_source code5 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line
rrow colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vlogic 0 channel
ccmp cmp 0 5f

* CONTROL
* Loop state is kept in shell variables, since every op starts a new plot.
.control
set num_threads=1
op
let supply_level = v(vlogic)
set level = "$&supply_level"
set below = 0
set code = 0

* out minus vmid for every code; the search keeps the largest code below vmid
repeat 64
  let drive5 = (floor($code / 32) - 2 * floor($code / 64)) * $level
  let drive4 = (floor($code / 16) - 2 * floor($code / 32)) * $level
  let drive3 = (floor($code / 8) - 2 * floor($code / 16)) * $level
  let drive2 = (floor($code / 4) - 2 * floor($code / 8)) * $level
  let drive1 = (floor($code / 2) - 2 * floor($code / 4)) * $level
  let drive0 = ($code - 2 * floor($code / 2)) * $level
  alter vcode5 dc = $&drive5
  alter vcode4 dc = $&drive4
  alter vcode3 dc = $&drive3
  alter vcode2 dc = $&drive2
  alter vcode1 dc = $&drive1
  alter vcode0 dc = $&drive0
  op
  let count = $below + (v(out) lt v(vmid_channel))
  set below = "$&count"
  let load_ua = i(vsense) * 1e6
  if $code = 0
    echo "load_code0_ua = $&load_ua"
  end
  if $code = 32
    echo "load_code32_ua = $&load_ua"
  end
  if $code = 63
    echo "load_code63_ua = $&load_ua"
  end
  let next = $code + 1
  set code = "$&next"
end
let zero_code = $below - 1
echo "zero_code = $&zero_code"
.endc
.end
