* amp settling after input current steps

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
vlogic_supply vlogic 0 {vlogic}
vcode5 code5_source 0 {vlogic}
rcode5 code5_source code5 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k
vcal cal_source 0 0
rcal cal_source cal 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line

* pixel: the dark level plus iin, both drawn from the far end
ipix colfar 0 {iq}
iin colfar isrc pwl(0 0 1u 0 1.001u 5u 2u 5u 2.001u -5u 3u -5u 3.001u 0 4u 0 4.001u -5u 5u -5u 5.001u 5u 6u 5u 6.001u 0)
vin isrc 0 0
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vlogic 0 channel
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
.control
set num_threads=1
set wr_singlescale
save i(vsense) i(vin)
tran 1n 7u 0 1n
let iin = i(vin)
let iload = i(vsense)
wrdata settle.txt iin iload

* own settling check, for iteration only
let edges = vector(6) + 1
let worst = 0
let k = 0
let prior = 0
while k < 6
  let start = (k + 1)*1e-6
  let window = (time gt start + 0.95e-6) * (time lt start + 0.999e-6)
  let final = mean(iload*window)/mean(window)
  let band = 0.001*abs(final - prior)
  let outside = (time gt start) * (time lt start + 0.999e-6) * (abs(iload - final) gt band)
  let last = vecmax(outside*time) - start
  if last > worst
    let worst = last
  end
  let prior = final
  let k = k + 1
end
let worst_ns = worst*1e9
echo "dev_time_ns = $&worst_ns"
.endc
.end
