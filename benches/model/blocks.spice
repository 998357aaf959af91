* FORCE
vsupply vdd 0 {vdd}
vmid_source vmid_source 0 {vdd/2}
rvmid vmid_source vmid 200
iref iref 0 5u
rref iref 0 100meg

* column line, 750 Ohm and 2 pF in ten sections, and the pixel at the dark
* level behind a sense of the whole current drawn from the column
.include $ROOT/benches/column_line.spice
xline col colfar line
vcolumn colfar pixel 0
ipix pixel 0 5u
rpix pixel 0 100meg

* read mode, with the dark level into the column and the comparator held
vcalh calh_source 0 0
rcalh calh_source calh 1k
vcalhb calhb_source 0 {vdd}
rcalhb calhb_source calhb 1k
vstrobe strobe 0 0

* code 32 on the DAC switches, true and complement, through 1 kOhm
vd5 d5_source 0 {vdd}
vd4 d4_source 0 0
vd3 d3_source 0 0
vd2 d2_source 0 0
vd1 d1_source 0 0
vd0 d0_source 0 0
vdb5 db5_source 0 0
vdb4 db4_source 0 {vdd}
vdb3 db3_source 0 {vdd}
vdb2 db2_source 0 {vdd}
vdb1 db1_source 0 {vdd}
vdb0 db0_source 0 {vdd}
rd5 d5_source d5 1k
rd4 d4_source d4 1k
rd3 d3_source d3 1k
rd2 d2_source d2 1k
rd1 d1_source d1 1k
rd0 d0_source d0 1k
rdb5 db5_source db5 1k
rdb4 db4_source db4 1k
rdb3 db3_source db3 1k
rdb2 db2_source db2 1k
rdb1 db1_source db1 1k
rdb0 db0_source db0 1k

* DUT
* The blocks are wired as in the channel, except that the dark source and
* the DAC reach their nodes through senses.
* The bank's other 63 outputs are tied to vdd, as in the channel top.
xbank iref ibias
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbpc repm
+ repm vdd 0 bank
xbias ibias vbpc vbp vgn vgp repm vcp vcn vcpi vcni idac icmp vdd 0 column_bias
xdark dark dump calh calhb vbp vbpc vdd 0 dark_source
vsense_dark dark col 0
xamp col out vgn vgp repm vcp vcn vcpi vcni vddi vdd 0 amp
vsense_in vdd vddi 0
xdac dac d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 idac vdd 0 trim_dac
vsense_dac dac out 0
xload out vmid_channel 0 rload
vsense vmid_channel vmid 0
xcmp out vmid_channel strobe calh decision vdd vlogic dump icmp 0 comparator
xdown decision cmp vlogic 0 level_down
vlogic_supply vlogic 0 {vlogic}
ccmp cmp 0 5f
