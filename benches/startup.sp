* class AB bias start-up from a supply ramp, with the reference on time and late

* OPTIONS
.option gmin=1e-15

* PARAMETERS
.param iq=5u
.param tramp=10u
.param tlate=15u
.param tedge=100n

* SUPPLY
* One supply ramp from 0 in 10 us feeds both channels.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vlogic_supply vlogic 0 pwl(0 0 {tramp} {vlogic})
vmidsrc vmidsrc 0 pwl(0 0 {tramp} {vdd/2})

* trim code 32 and the calibration idle, as the logic's buffers hold them
vcode5 code5_source 0 pwl(0 0 {tramp} {vlogic})
vlow low_source 0 0

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice

* REFERENCE WITH THE SUPPLY
* The system's 5 uA reference ramps with vdd, behind 100 MOhm and 1 pF of
* wiring, and the pixel draws exactly the dark level from the start.
iref iref 0 pwl(0 0 {tramp} {iq})
rref iref 0 100meg
cref iref 0 1p
rmid vmidsrc vmid 200
rcode5 code5_source code5 1k
rcode4 low_source code4 1k
rcode3 low_source code3 1k
rcode2 low_source code2 1k
rcode1 low_source code1 1k
rcode0 low_source code0 1k
rcal low_source cal 1k
rstrobe low_source strobe 1k
xline col colfar line
ipix colfar 0 pwl(0 0 {tramp} {iq})
rpix colfar 0 100meg
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* LATE REFERENCE
* Here the reference, and with it the first row's dark level, arrives 5 us
* after the supply ramp has ended, so the bias loop starts from no current.
* It is read 10 us after the reference, as the other is read 10 us after the ramp.
iref_late iref_late 0 pwl(0 0 {tlate} 0 {tlate + tedge} {iq})
rref_late iref_late 0 100meg
cref_late iref_late 0 1p
rmid_late vmidsrc vmid_late 200
rcode5_late code5_source code5_late 1k
rcode4_late low_source code4_late 1k
rcode3_late low_source code3_late 1k
rcode2_late low_source code2_late 1k
rcode1_late low_source code1_late 1k
rcode0_late low_source code0_late 1k
rcal_late low_source cal_late 1k
rstrobe_late low_source strobe_late 1k
xline_late col_late colfar_late line
ipix_late colfar_late 0 pwl(0 0 {tlate} 0 {tlate + tedge} {iq})
rpix_late colfar_late 0 100meg
xlate col_late out_late vmid_channel_late iref_late code5_late code4_late code3_late code2_late
+ code1_late code0_late cal_late strobe_late cmp_late vdd vddi_late vlogic 0 channel
vsense_in_late vdd vddi_late 0
vsense_late vmid_channel_late vmid_late 0
ccmp_late cmp_late 0 5f

* DUT
.include $ROOT/spice/channel.spice

* CONTROL
.control
set num_threads=1
save i(vsense_in) v(col) v(xdut.repm) v(xdut.xcolumn.vgn) v(xdut.xcolumn.vgp)
+ i(vsense_in_late) v(col_late) v(xlate.repm) v(xlate.xcolumn.vgn) v(xlate.xcolumn.vgp)
tran 10n 25u 0 10n

* REFERENCE WITH THE SUPPLY
* input-branch current 10 us after the ramp, and the change of it and of
* the replica loop's nets over the last microsecond
* The input branch moves by about 0.08 uA between time steps, so the
* current is averaged over the last microsecond before each reading.
meas tran iq_end avg i(vsense_in) from=19u to=20u
meas tran iq_before avg i(vsense_in) from=18u to=19u
meas tran col_end find v(col) at=20u
meas tran col_before find v(col) at=19u
meas tran repm_end find v(xdut.repm) at=20u
meas tran repm_before find v(xdut.repm) at=19u
meas tran vgn_end find v(xdut.xcolumn.vgn) at=20u
meas tran vgp_end find v(xdut.xcolumn.vgp) at=20u
let iq = iq_end * 1e6
let iq_drift = (iq_end - iq_before) * 1e6
let col_drift = (col_end - col_before) * 1e3
let repm_drift = (repm_end - repm_before) * 1e3
echo "iq_ua = $&iq"
echo "iq_with_supply_ua = $&iq"
echo "iq_drift_with_supply_ua = $&iq_drift"
echo "col_with_supply_v = $&col_end"
echo "col_drift_with_supply_mv = $&col_drift"
echo "repm_with_supply_v = $&repm_end"
echo "repm_drift_with_supply_mv = $&repm_drift"
echo "vgn_with_supply_v = $&vgn_end"
echo "vgp_with_supply_v = $&vgp_end"

* LATE REFERENCE
* the input branch just before the reference arrives shows where the loop starts
meas tran iq_start find i(vsense_in_late) at=14.9u
let iq_start_na = iq_start * 1e9
echo "iq_before_reference_na = $&iq_start_na"
meas tran iq_end avg i(vsense_in_late) from=24u to=25u
meas tran iq_before avg i(vsense_in_late) from=23u to=24u
meas tran col_end find v(col_late) at=25u
meas tran col_before find v(col_late) at=24u
meas tran repm_end find v(xlate.repm) at=25u
meas tran repm_before find v(xlate.repm) at=24u
meas tran vgn_end find v(xlate.xcolumn.vgn) at=25u
meas tran vgp_end find v(xlate.xcolumn.vgp) at=25u
let iq = iq_end * 1e6
let iq_drift = (iq_end - iq_before) * 1e6
let col_drift = (col_end - col_before) * 1e3
let repm_drift = (repm_end - repm_before) * 1e3
echo "iq_ua = $&iq"
echo "iq_late_ua = $&iq"
echo "iq_drift_late_ua = $&iq_drift"
echo "col_late_v = $&col_end"
echo "col_drift_late_mv = $&col_drift"
echo "repm_late_v = $&repm_end"
echo "repm_drift_late_mv = $&repm_drift"
echo "vgn_late_v = $&vgn_end"
echo "vgp_late_v = $&vgp_end"
.endc
.end
