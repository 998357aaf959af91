model comparator trip points under mismatch

.param span=8m nstrobe=16
.include $ROOT/benches/model/comparator_circuit.spice

* CONTROL
* Sample s is drawn from seed s at the reset before its run. The loop
* counter is made before the first run, so that it outlives the plots.
.control
set num_threads=1
let sample = 1
let samples = 8
while sample le samples
  setseed $&sample
  reset
  save v(inp) v(vmid) v(q)
  tran 0.1n 2.15u 0 0.2n
  linearize v(inp) v(vmid) v(q)
  let step = 0.1n
  let high = 0.5 * vecmax(v(q))
  let strobes = 16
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
  let single = (toggles eq 1) * (decision[0] eq 0)
  if single eq 1
    let first = strobes - rises
    let trip_mv = (difference[first - 1] + difference[first]) / 2
    echo "sample $&sample $&trip_mv"
  else
    echo "sample $&sample no single trip in $&toggles toggles"
  end
  destroy all
  let sample = sample + 1
end
.endc
.end
