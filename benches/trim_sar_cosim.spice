* clock, reset and start from the system's 1.8 V logic
vclk clk_source 0 pulse(0 {vlogic} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 1.5u 0 1.501u {vlogic})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vlogic})
rstart start_source start 1k

.model sar_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"]
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model logic_out dac_bridge out_low=0 out_high={vlogic}

ain [clk rst_n start cmp] [clk_d rst_d start_d cmp_d] logic_in
asar [clk_d rst_d start_d cmp_d] [cal_d strobe_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_model
aout [cal_d strobe_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [cal_l strobe_l done_l code5_l code4_l code3_l code2_l code1_l code0_l] logic_out

xbuf_cal cal_l 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_l 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
xbuf_done done_l 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_2
xbuf5 code5_l 0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_l 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_l 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_l 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_l 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_l 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
cdone done 0 10f
