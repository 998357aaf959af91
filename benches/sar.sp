trim_sar in d_cosim calibrating trim_dac through the comparator against a bench offset

* OPTIONS
.option method=gear

* PARAMETERS
.param tclk=100n
.param voffset_first=1.3
.param voffset_second=-2.2
.param tstart_first=1.07u
.param tstart_second=6.07u
.param treset=8.2u
.param tsweep=10.57u
.param tcal=2.2u

* FORCE
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
vground vss 0 0
rvmid vmid_source vmid 200
vmid vmid_source 0 {vdd/2}

* the DAC's 1 uA sink, a copy of the bias cell's mirror
ibias vdd nbias 2.5u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdac iref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.1 L=4 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
ciref iref vss 10f

* the comparator's bias, the dark level steered by cal
.include $ROOT/benches/comparator_bias.spice
xcbias cmp_nbias cmp_ncas cal_high cal_high_b vdd vss comparator_bias

vclk clk_source 0 pulse(0 {vlogic} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 100
* reset at power-up, and again at treset while start is still high
vrst rst_source 0 pwl(0 0 300n 0 301n {vlogic} {treset} {vlogic} {treset + 1n} 0
+ {treset + 300n} 0 {treset + 301n} {vlogic})
rrst rst_source rst_n 1k
* start is held high well past done, and through the second reset, to show
* that neither launches a calibration, then pulsed for six short ones
vstart start_source 0 pwl(0 0 {tstart_first} 0 {tstart_first + 1n} {vlogic}
+ 5.07u {vlogic} 5.071u 0 {tstart_second} 0 {tstart_second + 1n} {vlogic}
+ 10u {vlogic} 10.001u 0
+ {tsweep + 0*tcal} 0 {tsweep + 0*tcal + 1n} {vlogic} {tsweep + 0*tcal + 1u} {vlogic} {tsweep + 0*tcal + 1.001u} 0
+ {tsweep + 1*tcal} 0 {tsweep + 1*tcal + 1n} {vlogic} {tsweep + 1*tcal + 1u} {vlogic} {tsweep + 1*tcal + 1.001u} 0
+ {tsweep + 2*tcal} 0 {tsweep + 2*tcal + 1n} {vlogic} {tsweep + 2*tcal + 1u} {vlogic} {tsweep + 2*tcal + 1.001u} 0
+ {tsweep + 3*tcal} 0 {tsweep + 3*tcal + 1n} {vlogic} {tsweep + 3*tcal + 1u} {vlogic} {tsweep + 3*tcal + 1.001u} 0
+ {tsweep + 4*tcal} 0 {tsweep + 4*tcal + 1n} {vlogic} {tsweep + 4*tcal + 1u} {vlogic} {tsweep + 4*tcal + 1.001u} 0
+ {tsweep + 5*tcal} 0 {tsweep + 5*tcal + 1n} {vlogic} {tsweep + 5*tcal + 1u} {vlogic} {tsweep + 5*tcal + 1.001u} 0)
rstart start_source start 1k

* amplifier offset at out, a bench voltage behind 1 MOhm, stepped between
* the calibrations, last in six steps of 25 nA across one LSB
voffset offset_source 0 pwl(0 {vdd/2 + voffset_first} 5.5u {vdd/2 + voffset_first}
+ 5.501u {vdd/2 + voffset_second} 10u {vdd/2 + voffset_second} 10.001u {vdd/2 + 0.300}
+ {tsweep + 0*tcal + 2.15u} {vdd/2 + 0.300} {tsweep + 0*tcal + 2.151u} {vdd/2 + 0.325}
+ {tsweep + 1*tcal + 2.15u} {vdd/2 + 0.325} {tsweep + 1*tcal + 2.151u} {vdd/2 + 0.350}
+ {tsweep + 2*tcal + 2.15u} {vdd/2 + 0.350} {tsweep + 2*tcal + 2.151u} {vdd/2 + 0.375}
+ {tsweep + 3*tcal + 2.15u} {vdd/2 + 0.375} {tsweep + 3*tcal + 2.151u} {vdd/2 + 0.400}
+ {tsweep + 4*tcal + 2.15u} {vdd/2 + 0.400} {tsweep + 4*tcal + 2.151u} {vdd/2 + 0.425})
roffset offset_source out 1meg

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
xshift5 code5 d5 db5 vlogic vdd vss level_up
xshift4 code4 d4 db4 vlogic vdd vss level_up
xshift3 code3 d3 db3 vlogic vdd vss level_up
xshift2 code2 d2 db2 vlogic vdd vss level_up
xshift1 code1 d1 db1 vlogic vdd vss level_up
xshift0 code0 d0 db0 vlogic vdd vss level_up
xshift_cmp decision cmp vlogic vss level_down

* estimated gate load of the dark-source switches on the shifted cal
ccal_high cal_high vss 10f
ccal_high_b cal_high_b vss 10f

* DUT
xdut out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref vdd vss trim_dac
xcmp out vmid strobe cal_high decision vdd vlogic cmp_nbias cmp_ncas vss comparator
vsense out load 0
xload load vmid vss rload
cload out vss 0.3p

* SAVE
.save v(vlogic) v(clk) v(start) v(cal) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense)

* CONTROL
.control
set num_threads=1
tran 1n 23.8u
linearize v(vlogic) v(clk) v(start) v(cal) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vsense#branch
if length(time) < 23801
  echo "error: transient stopped early"
  quit 1
end

* logic levels on the 1 ns grid
let half = 0.5 * v(vlogic)[0]
let clk_high = v(clk) gt half
let start_high = v(start) gt half
let cal_high = v(cal) gt half
let done_high = v(done) gt half
let clk_rise = clk_high[1,23800] gt clk_high[0,23799]
let cal_rise = cal_high[1,23800] gt cal_high[0,23799]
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
let done_second = 6150 + 2001 * mean(1 - done_high[6150,8150])
let done_cycles_second = (done_second - start_second) * mean(clk_rise[start_second,done_second - 1])
let code_final_second = code[8100]
let offset_after_second_ua = mean(vsense#branch[7900,8150]) * 1e6

* calibrations launched after the second reset, with start high throughout
let reset_launches = 1799 * mean(cal_rise[8200,9998])
let code_after_reset = code[9900]

* residue in read mode over six offsets one LSB wide
let sweep_launches = 13230 * mean(cal_rise[10570,23799])
let residue_min_na = 1e9
let residue_max_na = -1e9
let k = 0
while k lt 6
  let first = 10570 + k * 2200
  let residue = mean(vsense#branch[first + 1900,first + 2100]) * 1e9
  let residue_min_na = min(residue_min_na, residue)
  let residue_max_na = max(residue_max_na, residue)
  let k = k + 1
end

echo "code_final = $&code_final"
echo "done_cycles = $&done_cycles"
echo "offset_after_ua = $&offset_after_ua"
echo "restarts = $&restarts"
echo "code_final_second = $&code_final_second"
echo "done_cycles_second = $&done_cycles_second"
echo "offset_after_second_ua = $&offset_after_second_ua"
echo "reset_launches = $&reset_launches"
echo "code_after_reset = $&code_after_reset"
echo "sweep_launches = $&sweep_launches"
echo "residue_min_na = $&residue_min_na"
echo "residue_max_na = $&residue_max_na"
.endc
.end
