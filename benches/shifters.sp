* level shifter delays and idle current

* OPTIONS
.option method=gear

* PARAMETERS
.param tperiod=100n

* FORCE
vlog vlog 0 {vlogic}
vupl vupl 0 {vlogic}
vup vup 0 {vdd}
vdnl vdnl 0 {vlogic}
vsrc vsrc 0 {vdd}

* 1.8 V logic into level_up, idle from 200 ns
vinu inusrc 0 PULSE(0 {vlogic} 20n 1n 1n 49n {tperiod} 2)
rinu inusrc inup 1k

* the comparator's latch output on vlogic into level_down
vind indsrc 0 PULSE(0 {vlogic} 20n 1n 1n 49n {tperiod} 2)
rind indsrc indn 1k

* DUT
xup inup outup outbup vupl vup 0 level_up
xdown indn outdn vdnl 0 level_down

* next stages, the DAC bus switch gates on db5 (the largest load of any
* shifter output) and a logic input
coutup outup 0 30f
coutbup outbup 0 30f
coutdn outdn 0 5f

* CONTROL
.control
set num_threads=1
save v(inup) v(outup) v(outbup) v(indn) v(outdn) i(vup) i(vupl) i(vdnl)
tran 0.02n 400n 0 0.05n

let vl = vecmax(v(inup))
let vh = vecmax(v(indn))
let hl = vl/2
let hh = vh/2
meas tran tup_rise trig v(inup) val=$&hl rise=1 targ v(outup) val=$&hh rise=1
meas tran tup_fall trig v(inup) val=$&hl fall=1 targ v(outup) val=$&hh fall=1
meas tran tupb_rise trig v(inup) val=$&hl fall=1 targ v(outbup) val=$&hh rise=1
meas tran tupb_fall trig v(inup) val=$&hl rise=1 targ v(outbup) val=$&hh fall=1
meas tran tdn_rise trig v(indn) val=$&hh rise=1 targ v(outdn) val=$&hl rise=1
meas tran tdn_fall trig v(indn) val=$&hh fall=1 targ v(outdn) val=$&hl fall=1
let tup_ns = max(max(tup_rise, tup_fall), max(tupb_rise, tupb_fall))*1e9
let tdown_ns = max(tdn_rise, tdn_fall)*1e9
echo "tup_ns = $&tup_ns"
echo "tdown_ns = $&tdown_ns"

* full swing on every output
meas tran uphigh max v(outup) from=40n to=65n
meas tran uplow min v(outup) from=90n to=115n
meas tran ubhigh max v(outbup) from=90n to=115n
meas tran ublow min v(outbup) from=40n to=65n
meas tran dnhigh max v(outdn) from=40n to=65n
meas tran dnlow min v(outdn) from=90n to=115n
let up_ok = (uphigh gt 0.9*vh) * (ubhigh gt 0.9*vh) * (uplow lt 0.1*vh) * (ublow lt 0.1*vh)
let down_ok = (dnhigh gt 0.9*vl) * (dnlow lt 0.1*vl)
echo "up_ok = $&up_ok"
echo "down_ok = $&down_ok"

* idle current after the last edge
meas tran iup avg i(vup) from=300n to=400n
meas tran iupl avg i(vupl) from=300n to=400n
meas tran idnl avg i(vdnl) from=300n to=400n
let ishift_idle_na = -(iup + iupl + idnl)*1e9
echo "ishift_idle_na = $&ishift_idle_na"
.endc
.end
