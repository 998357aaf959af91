* amp dc transfer and operating point

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u

* FORCE
vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 dc {vdd/2} ac 1
rmid vmidsrc vmid 200
iref iref 0 {iq}
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: the dark level plus iin, both drawn from the far end
ipix colfar 0 {iq}
iin colfar 0 0
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
* Numbers that must outlive an analysis are kept in shell variables, since
* every op starts a new plot.
.control
set num_threads=1
set wr_singlescale
save i(vsense) v(out) v(col) v(xdut.xcolumn.vgn) v(xdut.xcolumn.vgp) v(xdut.repm) v(vmidsrc) v(vlogic)

* OPERATING POINT AT ZERO AND FULL-SCALE INPUT
op
let level = v(vlogic)
set logic_level = "$&level"
let vcol = v(col)
let vgn = v(xdut.xcolumn.vgn)
let vgp = v(xdut.xcolumn.vgp)
let repm = v(xdut.repm)
echo "vcol = $&vcol"
echo "vg_n_in = $&vgn"
echo "vg_p_in = $&vgp"
echo "repm_v = $&repm"

* OUTPUT RESISTANCE AT THE SWING ENDS
* Amplifier and DAC together, from the small-signal change of load current
* when vmid moves out. Two operating points 20 mV apart resolve this worse
* than ngspice's default current tolerance, so a 10 Hz AC point is used.
set rout_min = 1e9
foreach end -5e-6 5e-6
  alter iin dc = $end
  op
  let vcol = v(col)
  let swing = v(out) - v(vmidsrc)
  if $end < 0
    echo "vcol_neg = $&vcol"
    echo "swing_neg_v = $&swing"
  else
    echo "vcol_pos = $&vcol"
    echo "swing_pos_v = $&swing"
  end
  ac lin 1 10 10
  let rout = real(-v(out) / i(vsense)) / 1e6
  if $end < 0
    echo "rout_neg_mohm = $&rout"
  else
    echo "rout_pos_mohm = $&rout"
  end
  let smaller = rout
  if $rout_min < rout
    let smaller = $rout_min
  end
  set rout_min = "$&smaller"
end
echo "rout_mohm = $rout_min"

* TRANSFER AT CODE 32 AND AT TWO TRIMMED CODES
* The load current at zero input shows that each code reached the DAC.
alter iin dc = 0
dc iin -5u 5u 0.25u
let iload = i(vsense)
let load_zero = iload[20] * 1e6
echo "load_zero_ua = $&load_zero"
wrdata dc.txt iload

alter vcode5 dc = 0
alter vcode4 dc = $logic_level
alter vcode3 dc = $logic_level
dc iin -5u 5u 0.25u
let iload = i(vsense)
let load_zero = iload[20] * 1e6
echo "load_zero_code24_ua = $&load_zero"
wrdata dc_code24.txt iload

alter vcode5 dc = $logic_level
alter vcode4 dc = 0
dc iin -5u 5u 0.25u
let iload = i(vsense)
let load_zero = iload[20] * 1e6
echo "load_zero_code40_ua = $&load_zero"
wrdata dc_code40.txt iload
.endc
.end
