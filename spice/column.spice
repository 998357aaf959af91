* orrery-column column, one of the 64 on a bank
.subckt column col out vmid ibias vbpc repm code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic vss

* BIAS
xbias ibias vbpc vbp vgn vgp repm vcp vcn vcpi vcni idac icmp vdd vss column_bias

* DARK LEVEL
xdark col dump calh calhb vbp vbpc vdd vss dark_source

* AMPLIFIER
xamp col out vgn vgp repm vcp vcn vcpi vcni vddi vdd vss amp

* TRIM
xdac out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 idac vdd vss trim_dac
xup5 code5 d5 db5 vlogic vdd vss level_up
xup4 code4 d4 db4 vlogic vdd vss level_up
xup3 code3 d3 db3 vlogic vdd vss level_up
xup2 code2 d2 db2 vlogic vdd vss level_up
xup1 code1 d1 db1 vlogic vdd vss level_up
xup0 code0 d0 db0 vlogic vdd vss level_up

* LOAD
xload out vmid vss rload

* COMPARATOR
xupcal cal calh calhb vlogic vdd vss level_up
* The latch runs on vlogic and takes strobe as it comes. While cal is high the
* dark level flows out of dump into the comparator's bias diode.
xcmp out vmid strobe calh decision vdd vlogic dump icmp vss comparator
xdown decision cmp vlogic vss level_down

* WIRE LOAD
* estimates for the routing between blocks, about 1 fF per 10 um
cwout out vss 20f
cwcol col vss 10f
cwvgn vgn vss 5f
cwvgp vgp vss 5f
cwrepm repm vss 5f
cwvcp vcp vss 5f
cwvcn vcn vss 5f
cwvcpi vcpi vss 5f
cwvcni vcni vss 5f
cwvbp vbp vss 5f
cwvbpc vbpc vss 5f
cwidac idac vss 5f
cwicmp icmp vss 10f
cwcalh calh vss 10f
cwcalhb calhb vss 5f
cwstrobe strobe vss 10f
cwdump dump vss 5f
cwdecision decision vss 3f
cwd5 d5 vss 3f
cwd4 d4 vss 3f
cwd3 d3 vss 3f
cwd2 d2 vss 3f
cwd1 d1 vss 3f
cwd0 d0 vss 3f
cwdb5 db5 vss 3f
cwdb4 db4 vss 3f
cwdb3 db3 vss 3f
cwdb2 db2 vss 3f
cwdb1 db1 vss 3f
cwdb0 db0 vss 3f
.ends column
