channel power-up and calibration by trim_sar in d_cosim

* OPTIONS
.option method=gear

* PARAMETERS
.param tclk=100n
.param tramp=1u
.param tstart=10.07u
.param trow_off=10.0u
.param trow_on=12.2u
.param idark=5u

* FORCE
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vlogic_supply vlogic 0 pwl(0 0 {tramp} {vlogic})
vmid_source vmid_source 0 pwl(0 0 {tramp} {vdd/2})
rvmid vmid_source vmid 200
vsense vmid_channel vmid 0
iref iref 0 pwl(0 0 {tramp} 5u)
rref iref 0 100meg

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* A row at exactly the dark level is selected before and after the
* calibration, and every row is deselected during it.
irow colfar 0 pwl(0 0 {tramp} {idark} {trow_off} {idark} {trow_off + 1n} 0
+ {trow_on} 0 {trow_on + 1n} {idark})
rrow colfar 0 100meg

* LOGIC
.include $ROOT/benches/trim_sar_cosim.spice

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0

* SAVE
.save v(vlogic) v(clk) v(start) v(cal) v(done) v(strobe) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) i(vsense) v(out) v(vmid_channel)
.save @m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xamp.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmpc3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xamp.xmpc4.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmpc5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xamp.xmpc6.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmpc7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xamp.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmnc5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmnc6.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xamp.xmnc7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmnc8.msky130_fd_pr__nfet_g5v0d10v5[id]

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

* mirror ratios at the same time
let ip_in = abs(@m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_in = abs(@m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id])
let ip_out = abs(@m.xdut.xamp.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xamp.xmpc3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmpc4.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xamp.xmpc5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmpc6.msky130_fd_pr__pfet_g5v0d10v5[id])
let ip_out = ip_out + abs(@m.xdut.xamp.xmpc7.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_out = abs(@m.xdut.xamp.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xamp.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xamp.xmnc5.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmnc6.msky130_fd_pr__nfet_g5v0d10v5[id])
let in_out = in_out + abs(@m.xdut.xamp.xmnc7.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xamp.xmnc8.msky130_fd_pr__nfet_g5v0d10v5[id])
let ratio_p = mean(ip_out[read_before_from,read_before_to]) / mean(ip_in[read_before_from,read_before_to])
let ratio_n = mean(in_out[read_before_from,read_before_to]) / mean(in_in[read_before_from,read_before_to])

* dark level delivered to the column
let dark = abs(@m.xdut.xdark.xmpcol.msky130_fd_pr__pfet_g5v0d10v5[id])
let dark_ua = mean(dark[read_before_from,read_before_to]) * 1e6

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
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "dark_ua = $&dark_ua"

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
