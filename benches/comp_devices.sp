* amp compensation: gm and capacitances of the mirror devices at -5, 0 and +5 uA input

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
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
* Device values of the mirror diodes (MPD, MND), one output unit of each
* (MPU1, MNU1) and the devices on the input nodes ap (MPCI, MNI) and an
* (MNCI, MPI), at each input level: gm, the gate line's cgg (diode and
* eight units) and the input node's drain capacitance (intrinsic cdd,
* junction capbd and overlap cgdo). Run with --schematic: the names are the
* schematic's. The compensation note (doc/notes/compensation.md) turns them
* into the damping of each mirror; its wire and resistor-end capacitances
* come from the extracted netlist and the kit's resistor model.
.control
set num_threads=1
foreach input -5e-6 0 5e-6
  alter iin dc = $input
  op
  if $input < 0
    set suffix = "_neg"
  else
    if $input > 0
      set suffix = "_pos"
    else
      set suffix = "_zero"
    end
  end
  * P mirror: diode MPD, unit MPU1, input node ap on MPCI and MNI
  let id_pd = abs(@m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  let gm_pd = @m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
  let cgg_pd = @m.xdut.xamp.xmpd.msky130_fd_pr__pfet_g5v0d10v5[cgg]*1e15
  let cgg_pu = @m.xdut.xamp.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[cgg]*1e15
  let cd_pci = (@m.xdut.xamp.xmpci.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xamp.xmpci.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xamp.xmpci.msky130_fd_pr__pfet_g5v0d10v5[cgdo])*1e15
  let cd_ni = (@m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xamp.xmni.msky130_fd_pr__nfet_g5v0d10v5[cgdo])*1e15
  let cg_p = cgg_pd + 8*cgg_pu
  let ca_p = cd_pci + cd_ni
  * N mirror: diode MND, unit MNU1, input node an on MNCI and MPI
  let id_nd = abs(@m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
  let gm_nd = @m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
  let cgg_nd = @m.xdut.xamp.xmnd.msky130_fd_pr__nfet_g5v0d10v5[cgg]*1e15
  let cgg_nu = @m.xdut.xamp.xmnu1.msky130_fd_pr__nfet_g5v0d10v5[cgg]*1e15
  let cd_nci = (@m.xdut.xamp.xmnci.msky130_fd_pr__nfet_g5v0d10v5[cdd] + @m.xdut.xamp.xmnci.msky130_fd_pr__nfet_g5v0d10v5[capbd] + @m.xdut.xamp.xmnci.msky130_fd_pr__nfet_g5v0d10v5[cgdo])*1e15
  let cd_pi = (@m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[capbd] + @m.xdut.xamp.xmpi.msky130_fd_pr__pfet_g5v0d10v5[cgdo])*1e15
  let cg_n = cgg_nd + 8*cgg_nu
  let ca_n = cd_nci + cd_pi
  echo "id_pd_ua$suffix = $&id_pd"
  echo "gm_pd_us$suffix = $&gm_pd"
  echo "cgg_pd_ff$suffix = $&cgg_pd"
  echo "cgg_pu_ff$suffix = $&cgg_pu"
  echo "cg_p_dev_ff$suffix = $&cg_p"
  echo "cd_pci_ff$suffix = $&cd_pci"
  echo "cd_ni_ff$suffix = $&cd_ni"
  echo "ca_p_dev_ff$suffix = $&ca_p"
  echo "id_nd_ua$suffix = $&id_nd"
  echo "gm_nd_us$suffix = $&gm_nd"
  echo "cgg_nd_ff$suffix = $&cgg_nd"
  echo "cgg_nu_ff$suffix = $&cgg_nu"
  echo "cg_n_dev_ff$suffix = $&cg_n"
  echo "cd_nci_ff$suffix = $&cd_nci"
  echo "cd_pi_ff$suffix = $&cd_pi"
  echo "ca_n_dev_ff$suffix = $&ca_n"
end
* compensation resistors: the strips of RP and RN in series, contact head and
* body of each, the body at the run's temperature (the kit's tc1 and tc2 about
* 30 C, which the instance's resistance leaves out), and the strips' own
* capacitance to the substrate, half of it at each end of a strip
let dt = @r.xdut.xamp.xrp1.x0.rbody[temp] - 30
let tbody = 1 + 0.514e-3*dt + 0.122e-5*dt*dt
let rp = 0
let crp = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let rp = rp + @r.xdut.xamp.xrp{$k}.x0.rhead[resistance] + tbody*@r.xdut.xamp.xrp{$k}.x0.rbody[resistance]
  let crp = crp + @c.xdut.xamp.xrp{$k}.x0.xc0.c0[capacitance] + @c.xdut.xamp.xrp{$k}.x0.xc1.c0[capacitance]
end
let rn = 0
let crn = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let rn = rn + @r.xdut.xamp.xrn{$k}.x0.rhead[resistance] + tbody*@r.xdut.xamp.xrn{$k}.x0.rbody[resistance]
  let crn = crn + @c.xdut.xamp.xrn{$k}.x0.xc0.c0[capacitance] + @c.xdut.xamp.xrn{$k}.x0.xc1.c0[capacitance]
end
let rp_k = rp/1e3
let rn_k = rn/1e3
let crp_f = crp*1e15
let crn_f = crn*1e15
echo "rp_kohm = $&rp_k"
echo "rn_kohm = $&rn_k"
echo "rp_cap_ff = $&crp_f"
echo "rn_cap_ff = $&crn_f"
.endc
.end
