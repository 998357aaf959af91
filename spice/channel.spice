* orrery-column channel top, one column on a bank of its own
* The bank's other 63 outputs are tied to vdd, so the bank draws what it draws with
* 64 columns.
.include $ROOT/spice/column.spice
.subckt channel col out vmid iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic vss

* BANK
xbank iref ibias
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbpc repm
+ repm vdd vss bank

* COLUMN
xcolumn col out vmid ibias vbpc repm code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic vss column

* WIRE LOAD
* bank to column
cwibias ibias vss 10f
cwvbpc vbpc vss 10f
cwrepm repm vss 10f
.ends channel
