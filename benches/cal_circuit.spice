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
