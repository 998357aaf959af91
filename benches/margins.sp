* amp saturation margins of every device at -5, 0 and +5 uA input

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
* scripts/margins.tcl sets nmos_devices and pmos_devices from the amp's
* netlist, so that every device is taken. The mirror diodes and first
* units are named here and fail the run when they are renamed.
.control
set num_threads=1
set margin_min = 1
foreach input -5e-6 0 5e-6
  alter iin dc = $input
  op
  if $input < 0
    set suffix = "_neg"
  else
    if $input > 0
      set suffix = "_pos"
    else
      set suffix = ""
    end
  end

  let vcol = v(col)
  let vgn = v(xdut.xcolumn.vgn)
  let vgp = v(xdut.xcolumn.vgp)
  echo "vcol$suffix = $&vcol"
  echo "vg_n_in$suffix = $&vgn"
  echo "vg_p_in$suffix = $&vgp"

  * diode against unit in each mirror
  let vdp = abs(@m.xdut.xcolumn.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vup = abs(@m.xdut.xcolumn.xamp.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdn = @m.xdut.xcolumn.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let vun = @m.xdut.xcolumn.xamp.xmnu1.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let gap_p = (vdp - vup) * 1000
  let gap_n = (vdn - vun) * 1000
  echo "vds_diode_p$suffix = $&vdp"
  echo "vds_unit_p$suffix = $&vup"
  echo "vds_gap_p_mv$suffix = $&gap_p"
  echo "vds_diode_n$suffix = $&vdn"
  echo "vds_unit_n$suffix = $&vun"
  echo "vds_gap_n_mv$suffix = $&gap_n"

  * VDS minus Vdsat, the worst of each device type
  let worst_n = 10
  set worst_n_device = none
  foreach device $nmos_devices
    let margin = @m.xdut.xcolumn.xamp.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcolumn.xamp.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if margin < worst_n
      let worst_n = margin
      set worst_n_device = $device
    end
  end
  let worst_p = 10
  set worst_p_device = none
  foreach device $pmos_devices
    let margin = abs(@m.xdut.xcolumn.xamp.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcolumn.xamp.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    if margin < worst_p
      let worst_p = margin
      set worst_p_device = $device
    end
  end
  let worst_n_mv = worst_n * 1000
  let worst_p_mv = worst_p * 1000
  echo "margin_n_mv$suffix = $&worst_n_mv"
  echo "margin_p_mv$suffix = $&worst_p_mv"
  echo "worst nmos$suffix: $worst_n_device"
  echo "worst pmos$suffix: $worst_p_device"
  let worst = worst_n
  if worst_p < worst_n
    let worst = worst_p
  end
  if worst < $margin_min
    set margin_min = "$&worst"
  end
end
let margin_min_mv = $margin_min * 1000
echo "vds_margin_min_mv = $&margin_min_mv"
.endc
.end
