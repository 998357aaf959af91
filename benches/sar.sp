trim_sar in d_cosim calibrating trim_dac against a bench offset

* OPTIONS
.option method=gear

* PARAMETERS
.param tclk=100n
.param ioffset_first=1.3u
.param ioffset_second=-2.2u
.param tstart_first=1.07u
.param tstart_second=6.07u

* FORCE
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
vground vss 0 0
rvmid vmid_source vmid 200
vmid vmid_source 0 {vdd/2}
iref iref 0 1u
rref iref 0 100meg

vclk clk_source 0 pulse(0 {vlogic} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 300n 0 301n {vlogic})
rrst rst_source rst_n 1k
* start is held high well past done to show that it does not launch again
vstart start_source 0 pwl(0 0 {tstart_first} 0 {tstart_first + 1n} {vlogic}
+ 5.07u {vlogic} 5.071u 0 {tstart_second} 0 {tstart_second + 1n} {vlogic})
rstart start_source start 1k

* amplifier offset at out, stepped between the two calibrations
ioffset 0 out pwl(0 {ioffset_first} 5.5u {ioffset_first} 5.501u {ioffset_second})
roffset out vss 100meg

* LOGIC
.model sar_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"]
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model logic_out dac_bridge out_low=0 out_high={vlogic}

aclk [clk rst_n start cmp] [clk_d rst_d start_d cmp_d] logic_in
asar [clk_d rst_d start_d cmp_d] [cal_d strobe_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_model
aout [cal_d strobe_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [cal_l strobe_l done_l code5_l code4_l code3_l code2_l code1_l code0_l] logic_out

xbuf_cal cal_l vss vss vlogic vlogic cal sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_l vss vss vlogic vlogic strobe sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vlogic vlogic done sky130_fd_sc_hd__buf_2
xbuf5 code5_l vss vss vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_l vss vss vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_l vss vss vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_l vss vss vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_l vss vss vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_l vss vss vlogic vlogic code0 sky130_fd_sc_hd__buf_2

* estimated load of the system logic that reads done
cdone done vss 10f

* LEVEL SHIFTERS
xshift_cal cal cal_high cal_high_b vlogic vdd vss level_up
xshift_strobe strobe strobe_high strobe_high_b vlogic vdd vss level_up
xshift5 code5 d5 db5 vlogic vdd vss level_up
xshift4 code4 d4 db4 vlogic vdd vss level_up
xshift3 code3 d3 db3 vlogic vdd vss level_up
xshift2 code2 d2 db2 vlogic vdd vss level_up
xshift1 code1 d1 db1 vlogic vdd vss level_up
xshift0 code0 d0 db0 vlogic vdd vss level_up
xshift_cmp decision cmp vlogic vss level_down

* estimated gate load of the dark-source switches, preamp bias and latch clock
ccal_high cal_high vss 20f
cstrobe_high strobe_high vss 20f

* BENCH STAND-IN FOR THE COMPARATOR
* Tracks the sign of out - vmid while the shifted strobe is high and holds it
* on ccompare otherwise, then drives level_down at 3.3 V through 1 kOhm.
bcompare 0 compare i = v(strobe_high) > 0.5*v(vdd) ? ((v(out) > v(vmid) ? v(vdd) : 0) - v(compare)) / 1k : 0
ccompare compare 0 1p
rleak compare 0 1g
rcompare compare decision 1k

* DUT
xdut out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref vdd vss trim_dac
vsense out load 0
xload load vmid vss rload
cload out vss 0.3p

* SAVE
.save v(vlogic) v(clk) v(start) v(cal) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense)

* CONTROL
.control
set num_threads=1
tran 1n 9u
linearize v(vlogic) v(clk) v(start) v(cal) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vsense#branch
if length(time) < 9001
  echo "error: transient stopped early"
  quit 1
end

* logic levels on the 1 ns grid
let half = 0.5 * v(vlogic)[0]
let clk_high = v(clk) gt half
let start_high = v(start) gt half
let cal_high = v(cal) gt half
let done_high = v(done) gt half
let clk_rise = clk_high[1,9000] gt clk_high[0,8999]
let cal_rise = cal_high[1,9000] gt cal_high[0,8999]
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half)
let code = code + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* first calibration, start held high until 5.07 us
let start_first = 1000 + 501 * mean(1 - start_high[1000,1500])
let done_first = 1000 + 3991 * mean(1 - done_high[1000,4990])
let done_cycles = (done_first - start_first) * mean(clk_rise[start_first,done_first - 1])
let code_final = code[4900]
let offset_after_ua = mean(vsense#branch[4000,4900]) * 1e6
let restarts = (5000 - done_first) * mean(cal_rise[done_first,4999])

* second calibration after the offset step
let start_second = 6000 + 501 * mean(1 - start_high[6000,6500])
let done_second = 6150 + 2841 * mean(1 - done_high[6150,8990])
let done_cycles_second = (done_second - start_second) * mean(clk_rise[start_second,done_second - 1])
let code_final_second = code[8900]
let offset_after_second_ua = mean(vsense#branch[8000,8900]) * 1e6

echo "code_final = $&code_final"
echo "done_cycles = $&done_cycles"
echo "offset_after_ua = $&offset_after_ua"
echo "restarts = $&restarts"
echo "code_final_second = $&code_final_second"
echo "done_cycles_second = $&done_cycles_second"
echo "offset_after_second_ua = $&offset_after_second_ua"
.endc
.end
