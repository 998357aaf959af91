* amp dc transfer and operating point

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u

* FORCE
vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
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
.control
set num_threads=1
set wr_singlescale

let margin_min = 1
let points = vector(3)
let points[0] = 0
let points[1] = -5e-6
let points[2] = 5e-6
let k = 0
while k < 3
  let value = points[k]
  alter iin dc = $&value
  op
  if k = 0
    set suffix = ""
  end
  if k = 1
    set suffix = "_neg"
  end
  if k = 2
    set suffix = "_pos"
  end
  let vgn = v(xdut.vgn)
  let vgp = v(xdut.vgp)
  let vcol = v(col)
  echo "vg_n_in$suffix = $&vgn"
  echo "vg_p_in$suffix = $&vgp"
  echo "vcol$suffix = $&vcol"
  let vdp = abs(@m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vup = abs(@m.xdut.xamp.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdn = @m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let vun = @m.xdut.xamp.xmnu1.msky130_fd_pr__nfet_g5v0d10v5[vds]
  echo "vds_diode_p$suffix = $&vdp"
  echo "vds_unit_p$suffix = $&vup"
  echo "vds_diode_n$suffix = $&vdn"
  echo "vds_unit_n$suffix = $&vun"
  let iup = @m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ilow = abs(@m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[id])
  let iup_ua = iup*1e6
  let ilow_ua = ilow*1e6
  echo "i_upper_ua$suffix = $&iup_ua"
  echo "i_lower_ua$suffix = $&ilow_ua"

  let worst = 1
  foreach dev xmni xmnr xmnci xmnd xmnu1 xmnu2 xmnu3 xmnu4 xmnu5 xmnu6 xmnu7 xmnu8 xmnc1 xmnc2 xmnc3 xmnc4 xmnc5 xmnc6 xmnc7 xmnc8
    let m = @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if m < worst
      let worst = m
      set worstdev = $dev
    end
  end
  foreach dev xmpi xmpr xmpci xmpd xmpu1 xmpu2 xmpu3 xmpu4 xmpu5 xmpu6 xmpu7 xmpu8 xmpc1 xmpc2 xmpc3 xmpc4 xmpc5 xmpc6 xmpc7 xmpc8
    let m = abs(@m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    if m < worst
      let worst = m
      set worstdev = $dev
    end
  end
  let worst_mv = worst*1000
  echo "vds_margin_mv$suffix = $&worst_mv"
  echo "worst device$suffix: $worstdev"
  if worst < margin_min
    let margin_min = worst
  end
  destroy all
  let k = k + 1
end
let margin_mv = margin_min*1000
echo "vds_margin_min_mv = $&margin_mv"

save i(vsense)
alter iin dc = 0
dc iin -5u 5u 0.25u
let iload = i(vsense)
wrdata dc.txt iload

.endc
.end
