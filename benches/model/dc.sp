model dc transfer in calibration mode and the dark level in read mode

* OPTIONS
.option gmin=1e-15

* FORCE
vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200
iref iref 0 5u
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections, and the pixel behind a
* sense of the whole current drawn from the column
.include $ROOT/benches/column_line.spice
xline col colfar line
vcolumn colfar pixel 0
ipix pixel 0 5u
iin pixel 0 0
rpix pixel 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
set wr_singlescale
save i(vsense) i(vsense_in) i(vcolumn) v(vlogic)

* READ MODE, PIXEL AT THE DARK LEVEL
op
let level = v(vlogic)
set logic_level = "$&level"
let load_ua = i(vsense) * 1e6
let drawn_ua = i(vcolumn) * 1e6
echo "read_load_ua = $&load_ua"
echo "read_drawn_ua = $&drawn_ua"

* CALIBRATION MODE, ROW DESELECTED
alter vcal dc = $logic_level
alter ipix dc = 0
op
let load_ua = i(vsense) * 1e6
let drawn_ua = i(vcolumn) * 1e6
let branch_ua = i(vsense_in) * 1e6
echo "cal_load_ua = $&load_ua"
echo "cal_drawn_ua = $&drawn_ua"
echo "cal_branch_ua = $&branch_ua"

* TRANSFER
* Each point needs gmin stepping here, so the sweep is kept coarse.
dc iin -5u 5u 0.5u
wrdata dc_transfer.txt i(vcolumn) i(vsense) i(vsense_in)
.endc
.end
