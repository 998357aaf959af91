* supply current in read mode at zero input and while calibrating, bank and column apart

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

* pixel: the dark level plus iin, both drawn from the far end and sensed
vpixel colfar pixel 0
ipix pixel 0 {iq}
iin pixel 0 0
rpix pixel 0 100meg

* DUT
* The channel top's bank and column, each rail sensed apart. The bank's other 63
* outputs are tied to vdd as in the channel, so the bank draws its full current.
.include $ROOT/spice/column.spice
xbank iref ibias
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied
+ vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vdd_tied vbpc
+ repm repm vdd_bank 0 bank
xcolumn col out vmid_channel ibias_column vbpc repm code5 code4 code3 code2 code1 code0 cal
+ strobe cmp vdd_column vddi vlogic_channel 0 column
vsense_bank vdd vdd_bank 0
vsense_tied vdd vdd_tied 0
vsense_column vdd vdd_column 0
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
* the column's P diode current, pulled by the bank's first output
vsense_ibias ibias_column ibias 0
vsense vmid_channel vmid 0
vsense_logic vlogic vlogic_channel 0
ccmp cmp 0 5f
cwibias ibias 0 10f
cwvbpc vbpc 0 10f
cwrepm repm 0 10f

* CONTROL
.control
set num_threads=1
save i(vdd) i(vpixel) i(vsense_bank) i(vsense_tied) i(vsense_column) i(vsense_in) i(vsense_ibias)
+ i(vsense_logic) v(vlogic)

* READ MODE
tran 1n 3u 0 2n
meas tran ivdd avg i(vdd) from=2u to=3u
meas tran ipixel avg i(vpixel) from=2u to=3u
meas tran ibank avg i(vsense_bank) from=2u to=3u
meas tran itied avg i(vsense_tied) from=2u to=3u
meas tran icolumn avg i(vsense_column) from=2u to=3u
meas tran iinput avg i(vsense_in) from=2u to=3u
meas tran ibias avg i(vsense_ibias) from=2u to=3u
let vlogic_level = v(vlogic)[0]
* The pixel's current is excluded. The bank's outputs count in the bank, also
* the one that the column's P diode carries.
let idd = (abs(ivdd) - ipixel)*1e6
let pixel = ipixel*1e6
let bank = (ibank + itied + ibias)*1e6
let column = (icolumn + iinput - ibias - ipixel)*1e6
let share = column + bank/64
let output = ibias*1e6
echo "pixel_ua = $&pixel"
echo "idd_ua = $&idd"
echo "bank_ua = $&bank"
echo "column_ua = $&column"
echo "column_share_ua = $&share"
echo "bank_output_ua = $&output"

* CALIBRATING
* No row selected and cal high from the operating point on, code 32 held. The
* strobe runs at 10 MHz from 1 us, high for the clock's high half as the logic
* gates it, and the average is taken over ten whole strobe periods.
alter ipix dc = 0
alter vcal dc = vlogic_level
alter @vstrobe[pulse] = [ 0 $&vlogic_level 1u 1n 1n 49n 100n ]
tran 1n 2.6u 0 2n
meas tran ivdd_low avg i(vdd) from=0.8u to=1u
meas tran ilogic_low avg i(vsense_logic) from=0.8u to=1u
meas tran ipixel_low avg i(vpixel) from=0.8u to=1u
meas tran ivdd_cal avg i(vdd) from=1.5u to=2.5u
meas tran ilogic_cal avg i(vsense_logic) from=1.5u to=2.5u
meas tran ipixel_cal avg i(vpixel) from=1.5u to=2.5u
meas tran ibank_cal avg i(vsense_bank) from=1.5u to=2.5u
meas tran itied_cal avg i(vsense_tied) from=1.5u to=2.5u
meas tran ibias_cal avg i(vsense_ibias) from=1.5u to=2.5u
let idd_cal = (abs(ivdd_cal) + ilogic_cal - ipixel_cal)*1e6
let idd_cal_low = (abs(ivdd_low) + ilogic_low - ipixel_low)*1e6
let bank_cal = (ibank_cal + itied_cal + ibias_cal)*1e6
let column_cal = idd_cal - bank_cal
echo "idd_cal_ua = $&idd_cal"
echo "idd_cal_strobe_low_ua = $&idd_cal_low"
echo "column_cal_ua = $&column_cal"
.endc
.end
