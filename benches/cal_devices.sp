channel calibration with each half's mirror ratio and the dark-source current

* CIRCUIT
* The circuit is the cal bench's, in the same order, so that a mismatch sample
* draws as it does there.
.include $ROOT/benches/cal_circuit.spice

* SAVE
.save i(vsense)
.save @m.xdut.xcolumn.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmpc3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmpc4.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmpc5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmpc6.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmpc7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmnc5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmnc6.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xcolumn.xamp.xmnc7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcolumn.xamp.xmnc8.msky130_fd_pr__nfet_g5v0d10v5[id]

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

* read before the calibration, code 32, in 1 ns samples
let read_before_from = 9600
let read_before_to = 9950
let offset_before_ua = mean(i(vsense)[read_before_from,read_before_to]) * 1e6
echo "offset_before_ua = $&offset_before_ua"

* mirror ratios at the same time
let ip_in = abs(@m.xdut.xcolumn.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_in = abs(@m.xdut.xcolumn.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id])
let ip_out = abs(@m.xdut.xcolumn.xamp.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xcolumn.xamp.xmpc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmpc4.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xcolumn.xamp.xmpc5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmpc6.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xcolumn.xamp.xmpc7.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_out = abs(@m.xdut.xcolumn.xamp.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xcolumn.xamp.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xcolumn.xamp.xmnc5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmnc6.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xcolumn.xamp.xmnc7.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xcolumn.xamp.xmnc8.msky130_fd_pr__nfet_g5v0d10v5[id])
let ratio_p = mean(ip_out[read_before_from,read_before_to]) / mean(ip_in[read_before_from,read_before_to])
let ratio_n = mean(in_out[read_before_from,read_before_to]) / mean(in_in[read_before_from,read_before_to])

* dark level delivered to the column
let dark = abs(@m.xdut.xcolumn.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id])
let dark_ua = mean(dark[read_before_from,read_before_to]) * 1e6

echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "dark_ua = $&dark_ua"
.endc
.end
