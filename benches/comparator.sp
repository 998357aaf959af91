* comparator trip point, kickback and decision time

* OPTIONS
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* PARAMETERS
.param tfirst=2u tperiod=100n

* FORCE
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vlog vlog 0 {vlogic}
vlogc vlogc 0 {vlogic}
vbias vbias 0 {vdd}

* system reference vmid through its source impedance
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 200

* input set behind the load resistor, one level per strobe, after two
* steps of 2 V across out's swing in read mode
vdrive vdrive 0 pwl(0 {vdd/2 - 1} 0.3u {vdd/2 - 1} 0.301u {vdd/2 + 1} 0.9u {vdd/2 + 1}
+ 0.901u {vdd/2 - 1} 1.3u {vdd/2 - 1} 1.301u {vdd/2})
vdiff vset vdrive PWL(0 8m 2.075u 8m 2.076u -8m 2.175u -8m 2.176u -6m
+ 2.275u -6m 2.276u -5.75m 2.375u -5.75m 2.376u -5.5m 2.475u -5.5m 2.476u -5.25m
+ 2.575u -5.25m 2.576u -5m 2.675u -5m 2.676u -4.75m 2.775u -4.75m 2.776u -4.5m
+ 2.875u -4.5m 2.876u -4.25m 2.975u -4.25m 2.976u -4m 3.075u -4m 3.076u -3.75m
+ 3.175u -3.75m 3.176u -3.5m 3.275u -3.5m 3.276u -3.25m 3.375u -3.25m 3.376u -3m
+ 3.475u -3m 3.476u -2.75m 3.575u -2.75m 3.576u -2.5m 3.675u -2.5m 3.676u -2.25m
+ 3.775u -2.25m 3.776u -2m 3.875u -2m 3.876u -1.75m 3.975u -1.75m 3.976u -1.5m
+ 4.075u -1.5m 4.076u -1.25m 4.175u -1.25m 4.176u -1m 4.275u -1m 4.276u -0.75m
+ 4.375u -0.75m 4.376u -0.5m 4.475u -0.5m 4.476u -0.25m 4.575u -0.25m 4.576u 0m
+ 4.675u 0m 4.676u 0.25m 4.775u 0.25m 4.776u 0.5m 4.875u 0.5m 4.876u 0.75m
+ 4.975u 0.75m 4.976u 1m 5.075u 1m 5.076u 1.25m 5.175u 1.25m 5.176u 1.5m
+ 5.275u 1.5m 5.276u 1.75m 5.375u 1.75m 5.376u 2m 5.475u 2m 5.476u 2.25m
+ 5.575u 2.25m 5.576u 2.5m 5.675u 2.5m 5.676u 2.75m 5.775u 2.75m 5.776u 3m
+ 5.875u 3m 5.876u 3.25m 5.975u 3.25m 5.976u 3.5m 6.075u 3.5m 6.076u 3.75m
+ 6.175u 3.75m 6.176u 4m 6.275u 4m 6.276u 4.25m 6.375u 4.25m 6.376u 4.5m
+ 6.475u 4.5m 6.476u 4.75m 6.575u 4.75m 6.576u 5m 6.675u 5m 6.676u 5.25m
+ 6.775u 5.25m 6.776u 5.5m 6.875u 5.5m 6.876u 5.75m 6.975u 5.75m 6.976u 6m
+ 7.075u 6m 7.076u 5.75m 7.175u 5.75m 7.176u 5.5m 7.275u 5.5m 7.276u 5.25m
+ 7.375u 5.25m 7.376u 5m 7.475u 5m 7.476u 4.75m 7.575u 4.75m 7.576u 4.5m
+ 7.675u 4.5m 7.676u 4.25m 7.775u 4.25m 7.776u 4m 7.875u 4m 7.876u 3.75m
+ 7.975u 3.75m 7.976u 3.5m 8.075u 3.5m 8.076u 3.25m 8.175u 3.25m 8.176u 3m
+ 8.275u 3m 8.276u 2.75m 8.375u 2.75m 8.376u 2.5m 8.475u 2.5m 8.476u 2.25m
+ 8.575u 2.25m 8.576u 2m 8.675u 2m 8.676u 1.75m 8.775u 1.75m 8.776u 1.5m
+ 8.875u 1.5m 8.876u 1.25m 8.975u 1.25m 8.976u 1m 9.075u 1m 9.076u 0.75m
+ 9.175u 0.75m 9.176u 0.5m 9.275u 0.5m 9.276u 0.25m 9.375u 0.25m 9.376u 0m
+ 9.475u 0m 9.476u -0.25m 9.575u -0.25m 9.576u -0.5m 9.675u -0.5m 9.676u -0.75m
+ 9.775u -0.75m 9.776u -1m 9.875u -1m 9.876u -1.25m 9.975u -1.25m 9.976u -1.5m
+ 10.075u -1.5m 10.076u -1.75m 10.175u -1.75m 10.176u -2m 10.275u -2m 10.276u -2.25m
+ 10.375u -2.25m 10.376u -2.5m 10.475u -2.5m 10.476u -2.75m 10.575u -2.75m 10.576u -3m
+ 10.675u -3m 10.676u -3.25m 10.775u -3.25m 10.776u -3.5m 10.875u -3.5m 10.876u -3.75m
+ 10.975u -3.75m 10.976u -4m 11.075u -4m 11.076u -4.25m 11.175u -4.25m 11.176u -4.5m
+ 11.275u -4.5m 11.276u -4.75m 11.375u -4.75m 11.376u -5m 11.475u -5m 11.476u -5.25m
+ 11.575u -5.25m 11.576u -5.5m 11.675u -5.5m 11.676u -5.75m 11.775u -5.75m 11.776u -6m)
rset vset vfar 200
xload out vfar 0 rload
cout out 0 0.3p
vsense_inp out inp 0

* cal from 1.8 V logic through its level shifter, read mode until 1.65 us
vcal calsrc 0 PWL(0 0 1.65u 0 1.651u {vlogic})
rcal calsrc calin 1k
xshift calin en enb vlog vddl 0 level_up
cen en 0 10f
cenb enb 0 5f

* strobe from 1.8 V logic, straight into the latch
vstb stbsrc 0 PULSE(0 {vlogic} {tfirst-0.5n} 1n 1n 49n {tperiod})
rstb stbsrc strobe 1k
cstrobe strobe 0 10f

* BIAS
.include $ROOT/benches/comparator_bias.spice
xbias nbias ncas en enb vbias 0 comparator_bias

* DUT
xdut inp vmid strobe en q vddc vlogc nbias ncas 0 comparator

* next stage
xdown q cmp vlog 0 level_down
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
save v(inp) v(vmid) v(q) v(strobe) i(vddc) i(vlogc) i(vsense_inp)
tran 0.1n 12u 0 0.2n
linearize v(inp) v(vmid) v(q) v(strobe) i(vddc) i(vlogc) i(vsense_inp)

let dt = 0.1n
let vh = vecmax(v(strobe))/2
let tfirst = 2u
let tperiod = 100n
let nstrobe = 99

* current into inp after the 2 V steps of out in read mode
let input_100ns_na = 0
let input_300ns_na = 0
foreach edge 0.301u 0.901u
  let i100 = floor(($edge + 100n)/dt + 0.5)
  let i300 = floor(($edge + 300n)/dt + 0.5)
  let input_100ns_na = max(input_100ns_na, abs(i(vsense_inp)[i100])*1e9)
  let input_300ns_na = max(input_300ns_na, abs(i(vsense_inp)[i300])*1e9)
end
echo "input_100ns_na = $&input_100ns_na"
echo "input_300ns_na = $&input_300ns_na"

* half-LSB sink on inp while calibrating, just before the first strobe
let i0 = floor(1.90u/dt + 0.5)
let i1 = floor(1.99u/dt + 0.5)
let input_cal_na = mean(i(vsense_inp)[i0,i1])*1e9
echo "input_cal_na = $&input_cal_na"

* idle current in read mode
let i0 = floor(1.45u/dt + 0.5)
let i1 = floor(1.6u/dt + 0.5)
let icmp_read_ua = -mean(i(vddc)[i0,i1])*1e6
let icmp_read_vlogic_ua = -mean(i(vlogc)[i0,i1])*1e6
echo "icmp_read_ua = $&icmp_read_ua"
echo "icmp_read_vlogic_ua = $&icmp_read_vlogic_ua"
let i0 = floor(1.90u/dt + 0.5)
let i1 = floor(1.99u/dt + 0.5)
let icmp_cal_ua = -mean(i(vddc)[i0,i1])*1e6
echo "icmp_cal_ua = $&icmp_cal_ua"
* the latch's current from vlogic over twenty whole strobe periods
let i0 = floor(3u/dt + 0.5)
let i1 = floor(5u/dt + 0.5)
let icmp_cal_vlogic_ua = -mean(i(vlogc)[i0,i1])*1e6
echo "icmp_cal_vlogic_ua = $&icmp_cal_vlogic_ua"

* decision and input difference at every strobe
let diff = vector(nstrobe)
let dec = vector(nstrobe)
let kick = vector(nstrobe)
let k = 0
while k lt nstrobe
  let tk = tfirst + k*tperiod
  let ia = floor((tk - 1n)/dt + 0.5)
  let ib = floor((tk + 70n)/dt + 0.5)
  let iq = floor((tk + 95n)/dt + 0.5)
  let diff[k] = (v(inp)[ia] - v(vmid)[ia])*1e3
  let seg = v(inp)[ia,ib]
  let kick[k] = max(vecmax(seg) - v(inp)[ia], v(inp)[ia] - vecmin(seg))*1e3
  let dec[k] = v(q)[iq] gt vh
  let k = k + 1
end
print diff dec kick > decisions.txt

let first_ok = dec[0] eq 1
echo "first_ok = $&first_ok"

* trip points, rising then falling sweep
let kup = -1
let kdown = -1
let k = 3
while k lt 51
  if kup lt 0 and dec[2] eq 0
    if dec[k] eq 1
      let kup = k
    end
  end
  let k = k + 1
end
let k = 51
while k lt nstrobe
  if kdown lt 0 and dec[50] eq 1
    if dec[k] eq 0
      let kdown = k
    end
  end
  let k = k + 1
end
let toggles = 0
let k = 1
while k lt nstrobe
  let toggles = toggles + (dec[k] ne dec[k-1])
  let k = k + 1
end
echo "toggles = $&toggles"
if kup ge 3
  if kdown ge 51
    let trip_up_mv = (diff[kup] + diff[kup-1])/2
    let trip_down_mv = (diff[kdown] + diff[kdown-1])/2
    let trip_mv = (trip_up_mv + trip_down_mv)/2
    let hyst_mv = trip_up_mv - trip_down_mv
    echo "trip_up_mv = $&trip_up_mv"
    echo "trip_down_mv = $&trip_down_mv"
    echo "trip_mv = $&trip_mv"
    echo "hyst_mv = $&hyst_mv"
  end
end
* the first three strobes follow large steps and still settle
let kick_mv = vecmax(kick[3,nstrobe-1])
echo "kick_mv = $&kick_mv"

* decision time on the strobes that flip q
let tdecide_ns = 0
let nflip = 0
let k = 1
while k lt nstrobe
  if dec[k] ne dec[k-1]
    let ts = tfirst + k*tperiod - 5n
    let tstb = -1
    let tq = -1
    meas tran tstb when v(strobe)=$&vh rise=1 td=$&ts
    meas tran tq when v(q)=$&vh cross=1 td=$&ts
    if tstb gt 0
      if tq gt tstb
        let tdecide_ns = max(tdecide_ns, (tq - tstb)*1e9)
        let nflip = nflip + 1
      end
    end
  end
  let k = k + 1
end
if nflip eq toggles
  echo "tdecide_ns = $&tdecide_ns"
end
.endc
.end
