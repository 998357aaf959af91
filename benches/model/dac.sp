model trim DAC steps and load resistance

* OPTIONS
.option gmin=1e-15

* CIRCUIT
.include $ROOT/benches/model/blocks.spice

* CONTROL
* The codes are driven straight onto the DAC's switches, so a fault in the
* channel's shifters does not reach this run. Loop state lives in shell
* variables, since every op starts a new plot. The node voltages at code 32
* become the starting point of the mismatch run.
.control
set num_threads=1
op
print all > blocks_nodes.txt
let high = v(vdd)
set level = "$&high"
set code = 0
repeat 64
  let drive5 = (floor($code / 32) - 2 * floor($code / 64)) * $level
  let drive4 = (floor($code / 16) - 2 * floor($code / 32)) * $level
  let drive3 = (floor($code / 8) - 2 * floor($code / 16)) * $level
  let drive2 = (floor($code / 4) - 2 * floor($code / 8)) * $level
  let drive1 = (floor($code / 2) - 2 * floor($code / 4)) * $level
  let drive0 = ($code - 2 * floor($code / 2)) * $level
  alter vd5 dc = $&drive5
  alter vd4 dc = $&drive4
  alter vd3 dc = $&drive3
  alter vd2 dc = $&drive2
  alter vd1 dc = $&drive1
  alter vd0 dc = $&drive0
  let complement5 = $level - drive5
  alter vdb5 dc = $&complement5
  let complement4 = $level - drive4
  alter vdb4 dc = $&complement4
  let complement3 = $level - drive3
  alter vdb3 dc = $&complement3
  let complement2 = $level - drive2
  alter vdb2 dc = $&complement2
  let complement1 = $level - drive1
  alter vdb1 dc = $&complement1
  let complement0 = $level - drive0
  alter vdb0 dc = $&complement0
  op
  let dac_ua = i(vsense_dac) * 1e6
  let load_ua = i(vsense) * 1e6
  let load_v = v(out) - v(vmid_channel)
  echo "dac_step $code $&dac_ua $&load_ua $&load_v"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
