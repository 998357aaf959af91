model comparator trip point and calibration sink

.param span=2m nstrobe=32
.include $ROOT/benches/model/comparator_circuit.spice

* CONTROL
.control
set num_threads=1
save v(inp) v(vmid) v(q) i(vsense_inp)
tran 0.1n 3.75u 0 0.2n
linearize v(inp) v(vmid) v(q) i(vsense_inp)
let step = 0.1n
let high = 0.5 * vecmax(v(q))

* sink on inp while calibrating, just before the first strobe
let sink_from = floor(0.40u / step + 0.5)
let sink_to = floor(0.49u / step + 0.5)
let sink_na = mean(i(vsense_inp)[sink_from,sink_to]) * 1e9
echo "sink_na = $&sink_na"

* decision at every strobe, against out - vmid just before it
let strobes = 32
let difference = vector(strobes)
let decision = vector(strobes)
let k = 0
while k lt strobes
  let edge = 0.5u + k * 100n
  let before = floor((edge - 1n) / step + 0.5)
  let settled = floor((edge + 45n) / step + 0.5)
  let difference[k] = (v(inp)[before] - v(vmid)[before]) * 1e3
  let decision[k] = v(q)[settled] gt high
  let k = k + 1
end
let changes = abs(decision[1,strobes - 1] - decision[0,strobes - 2])
let toggles = floor(mean(changes) * (strobes - 1) + 0.5)
let rises = floor(mean(decision) * strobes + 0.5)
echo "toggles = $&toggles"
if toggles eq 1
  if decision[0] eq 0
    let first = strobes - rises
    let trip_mv = (difference[first - 1] + difference[first]) / 2
    echo "trip_mv = $&trip_mv"
  end
end
.endc
.end
