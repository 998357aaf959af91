channel power-up and calibration by trim_sar in d_cosim

* CIRCUIT
.include $ROOT/benches/cal_circuit.spice

* SAVE
.save v(vlogic) v(clk) v(start) v(cal) v(done) v(strobe) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) i(vsense) v(out) v(vmid_channel)

* CONTROL
.control
set num_threads=1
tran 1n 13.2u 0 1n
linearize
let last = length(time) - 1
if last < 13200
  echo "error: transient stopped early"
  quit 1
end

* bench timing in 1 ns samples, as in the sources above
let read_before_from = 9600
let read_before_to = 9950
let cal_from = 10000
let cal_to = 12100
let read_after_from = 12800
let read_after_to = 13150

* logic levels on the 1 ns grid
let half = 0.5 * v(vlogic)[last]
let start_high = v(start) gt half
let done_high = v(done) gt half
let strobe_high = v(strobe) gt half
let strobe_rise = strobe_high[1,last] gt strobe_high[0,last - 1]
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half)
let code = code + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let iload = i(vsense)

* read before the calibration, code 32
let offset_before_ua = mean(iload[read_before_from,read_before_to]) * 1e6
let code_before = code[read_before_to]

* calibration: clock edges from the one that sees start to the one that raises done
let span = cal_to - cal_from + 1
let start_index = cal_from + span * mean(1 - start_high[cal_from,cal_to])
let done_index = cal_from + span * mean(1 - done_high[cal_from,cal_to])
let launch_edge = floor(start_index / 100) + 1
let done_edge = floor(done_index / 100)
let cal_cycles = done_edge - launch_edge + 1
let strobes = mean(strobe_rise[cal_from,cal_to]) * span
let code_final = code[read_after_to]

* read after the calibration, with the row at exactly the dark level again
let offset_ua = mean(iload[read_after_from,read_after_to]) * 1e6

echo "offset_before_ua = $&offset_before_ua"
echo "offset_ua = $&offset_ua"
echo "code_before = $&code_before"
echo "code_final = $&code_final"
echo "cal_cycles = $&cal_cycles"
echo "strobes = $&strobes"

* out minus vmid in the middle of each strobe
let vdiff = v(out) - v(vmid_channel)
let k = cal_from
let n = 0
while k < cal_to
  if strobe_rise[k] > 0
    let sample_mv = vdiff[k + 25] * 1000
    echo "strobe_vdiff_mv_$&n = $&sample_mv"
    let n = n + 1
  end
  let k = k + 1
end
.endc
.end
