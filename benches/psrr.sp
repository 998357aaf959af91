* supply rejection: 10 mV peak on vdd at 100 kHz and at 1 MHz, zero input

* OPTIONS
.option gmin=1e-15 reltol=1e-4

* PARAMETERS
.param iq=5u
.param ripple=10m
* The p-well of the N input device sits on its deep n-well at vdd, so its junction
* carries the ripple into col. The extraction gives 19.6 fF from col to vdd at tt,
* and the kit's pw2dn card gives 43 fF for the drawn p-well (126 um2 and 45.3 um at
* 1.7 V), so cwell adds the rest. The card's own diode is not used here, because
* its DC current moved the operating point of col. The n-well of the P input device
* faces vss and carries no ripple (26 fF extracted, 31.9 fF on the card).
.param cwell=23.4f

* FORCE
* The 100 kHz run has the first ripple source on, the 1 MHz run the second.
vdd vdd_dc 0 {vdd}
vripple_low vdd_mid vdd_dc sin(0 {ripple} 100k)
vripple_high vdd vdd_mid sin(0 0 1meg)
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200
iref iref 0 {iq}
rref iref 0 100meg
* trim code 32 and the calibration idle, as the logic's buffers hold them
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: exactly the dark level
ipix colfar 0 {iq}
rpix colfar 0 100meg

* rest of the p-well junction
cpw col vdd {cwell}

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* vddi follows vdd, as the system joins them
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
save i(vsense)

* 100 kHz, read over the last two periods of 50 us
tran 5n 50u 0 50n
meas tran low_max max i(vsense) from=30u to=50u
meas tran low_min min i(vsense) from=30u to=50u
let ripple_100k = (low_max - low_min)*1e9
echo "ripple_100k_na = $&ripple_100k"

* 1 MHz, read over the last four periods of 14 us
alter @vripple_low[sin] = [ 0 0 100k ]
alter @vripple_high[sin] = [ 0 10m 1meg ]
tran 1n 14u 0 5n
meas tran high_max max i(vsense) from=10u to=14u
meas tran high_min min i(vsense) from=10u to=14u
let ripple_1m = (high_max - high_min)*1e9
echo "ripple_1m_na = $&ripple_1m"
.endc
.end
