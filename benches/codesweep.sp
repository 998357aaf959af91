static trim code sweep of the channel in calibration mode

* OPTIONS
.option gmin=1e-15

* FORCE
vsupply vdd 0 {vdd}
vmid_source vmid_source 0 {vdd/2}
rvmid vmid_source vmid 200
vsense vmid_channel vmid 0
iref iref 0 5u
rref iref 0 100meg

* Read-mode levels, with cal raised by the control below. Every row stays
* deselected, as during a calibration.
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line
rrow colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
ccmp cmp 0 5f

* CONTROL
* Loop state is kept in shell variables, since every op starts a new plot.
.control
set num_threads=1
op
let supply_level = v(vlogic)
set level = "$&supply_level"
alter vcal dc = $level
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
