trim_dac staircase, output resistance, recovery after an output step and start-up

* OPTIONS
.option method=gear abstol=1e-14

* PARAMETERS
.param tcode=0.5u
.param tedge=5n
.param tramp=1u
.param tsweep=12u
.param tstep_up=17u
.param tstep_down=25u
.param vswing=1.03
* full-scale DAC current into the nominal load, added to the force of the
* full-scale copies so that out itself spans vmid plus or minus 1.03 V
.param vfull={3.94u * 20k}

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vmid vmid_source 0 {vdd/2}
rvmid vmid_source vmid 200

* iref sink, a copy of the bias cell's 1 uA mirror, on a supply of its own
vbias_supply vbias 0 {vdd}
ibias vbias nbias 2.5u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.subckt sink iref nbias vss
xm iref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.1 L=4 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
cw iref vss 10f
.ends sink

* code staircase, bit k toggles every 2^k codes
vd0 d0_source 0 pulse(0 {vdd} {1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vd1 d1_source 0 pulse(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vd2 d2_source 0 pulse(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vd3 d3_source 0 pulse(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vd4 d4_source 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vd5 d5_source 0 pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vdb0 db0_source 0 pulse({vdd} 0 {1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vdb1 db1_source 0 pulse({vdd} 0 {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vdb2 db2_source 0 pulse({vdd} 0 {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vdb3 db3_source 0 pulse({vdd} 0 {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vdb4 db4_source 0 pulse({vdd} 0 {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vdb5 db5_source 0 pulse({vdd} 0 {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
rdb0 db0_source db0 1k
rdb1 db1_source db1 1k
rdb2 db2_source db2 1k
rdb3 db3_source db3 1k
rdb4 db4_source db4 1k
rdb5 db5_source db5 1k

* supply ramp for the copies at fixed codes
vramp ramp 0 pwl(0 0 {tramp} {vdd})
ibias_ramp ramp nbias_ramp pwl(0 0 {tramp} 2.5u)
xmbias_ramp nbias_ramp nbias_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rhigh ramp high 1k
rlow vss low 1k

* out held at vmid - 1.03 V through the load, swept over the swing in
* 0.147 V steps of 250 ns, then stepped across it with 1 ns edges
vforce force 0 pwl(0 0 {tramp} {vdd/2 - vswing}
+ {tsweep} {vdd/2 - vswing} {tsweep + 1n} {vdd/2 - vswing + 1*vswing/7}
+ {tsweep + 0.25u} {vdd/2 - vswing + 1*vswing/7} {tsweep + 0.251u} {vdd/2 - vswing + 2*vswing/7}
+ {tsweep + 0.50u} {vdd/2 - vswing + 2*vswing/7} {tsweep + 0.501u} {vdd/2 - vswing + 3*vswing/7}
+ {tsweep + 0.75u} {vdd/2 - vswing + 3*vswing/7} {tsweep + 0.751u} {vdd/2 - vswing + 4*vswing/7}
+ {tsweep + 1.00u} {vdd/2 - vswing + 4*vswing/7} {tsweep + 1.001u} {vdd/2 - vswing + 5*vswing/7}
+ {tsweep + 1.25u} {vdd/2 - vswing + 5*vswing/7} {tsweep + 1.251u} {vdd/2 - vswing + 6*vswing/7}
+ {tsweep + 1.50u} {vdd/2 - vswing + 6*vswing/7} {tsweep + 1.501u} {vdd/2 - vswing + 7*vswing/7}
+ {tsweep + 1.75u} {vdd/2 - vswing + 7*vswing/7} {tsweep + 1.751u} {vdd/2 - vswing + 8*vswing/7}
+ {tsweep + 2.00u} {vdd/2 - vswing + 8*vswing/7} {tsweep + 2.001u} {vdd/2 - vswing + 9*vswing/7}
+ {tsweep + 2.25u} {vdd/2 - vswing + 9*vswing/7} {tsweep + 2.251u} {vdd/2 - vswing + 10*vswing/7}
+ {tsweep + 2.50u} {vdd/2 - vswing + 10*vswing/7} {tsweep + 2.501u} {vdd/2 - vswing + 11*vswing/7}
+ {tsweep + 2.75u} {vdd/2 - vswing + 11*vswing/7} {tsweep + 2.751u} {vdd/2 - vswing + 12*vswing/7}
+ {tsweep + 3.00u} {vdd/2 - vswing + 12*vswing/7} {tsweep + 3.001u} {vdd/2 - vswing + 13*vswing/7}
+ {tsweep + 3.25u} {vdd/2 - vswing + 13*vswing/7} {tsweep + 3.251u} {vdd/2 + vswing}
+ {tsweep + 3.50u} {vdd/2 + vswing} {tsweep + 3.501u} {vdd/2 - vswing}
+ {tstep_up} {vdd/2 - vswing} {tstep_up + 1n} {vdd/2 + vswing}
+ {tstep_down} {vdd/2 + vswing} {tstep_down + 1n} {vdd/2 - vswing})

* DUT
* staircase
xdut stair_out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref_stair vdd vss trim_dac
xsink_stair iref_stair nbias vss sink
vsense stair_load stair_out 0
xload stair_load vmid vss rload
cload stair_out vss 0.3p

* codes 0, 32 and 63 on the ramped supply, out forced through the load
xcode0 out0 low low low low low low high high high high high high iref0 ramp vss trim_dac
xsink0 iref0 nbias_ramp vss sink
vsense0 out0_load out0 0
voffset0 force0 force {vfull}
xload0 out0_load force0 vss rload
cload0 out0 vss 0.3p

xcode32 out32 high low low low low low low high high high high high iref32 ramp vss trim_dac
xsink32 iref32 nbias_ramp vss sink
vsense32 out32_load out32 0
xload32 out32_load force vss rload
cload32 out32 vss 0.3p

xcode63 out63 high high high high high high low low low low low low iref63 ramp vss trim_dac
xsink63 iref63 nbias_ramp vss sink
vsense63 out63_load out63 0
voffset63 force63 force {-vfull}
xload63 out63_load force63 vss rload
cload63 out63 vss 0.3p

* SAVE
.save i(vsense) i(vsupply) i(vsense0) i(vsense32) i(vsense63) v(out0) v(out32) v(out63)

* CONTROL
.control
set num_threads=1
tran 5n 33u 0 5n
linearize i(vsense) i(vsupply) i(vsense0) i(vsense32) i(vsense63) v(out0) v(out32) v(out63)
if length(time) < 6601
  echo "error: transient stopped early"
  quit 1
end

* STAIRCASE
* current into out, averaged late in each code step
let sense = -i(vsense)
let current = vector(64)
let code = 0
while code < 64
  let first = (code + 0.75) * 100
  let last = (code + 0.95) * 100
  let current[code] = mean(sense[first,last])
  let code = code + 1
end

* supply current of the staircase copy, late in the steps of codes 0, 32 and 63
let supply_code0 = -mean(i(vsupply)[75,95])
let supply_code32 = -mean(i(vsupply)[3275,3295])
let supply_code63 = -mean(i(vsupply)[6375,6395])

* A step of the wrong sign reads at least 1 LSB away from its ideal, and so
* does every step of a staircase that falls as a whole.
let lsb = (current[63] - current[0]) / 63
let steps = current[1,63] - current[0,62]
let dnl = steps / abs(lsb) - 1
let index = vector(64)
let inl = (current - current[0]) / abs(lsb) - index

let lsb_na = lsb * 1e9
let zero_code_ua = current[32] * 1e6
let min_ua = current[0] * 1e6
let max_ua = current[63] * 1e6
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let step_min_lsb = vecmin(steps) / abs(lsb)
let monotonic = vecmin(steps) gt 0
let idd_ua = supply_code32 * 1e6
let idd_code0_ua = supply_code0 * 1e6
let idd_code63_ua = supply_code63 * 1e6
let worst = 0
let code = 0
while code < 63
  if abs(dnl[code]) ge dnl_max_lsb
    let worst = code
  end
  let code = code + 1
end
echo "lsb_na = $&lsb_na"
echo "zero_code_ua = $&zero_code_ua"
echo "min_ua = $&min_ua"
echo "max_ua = $&max_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_worst_from_code = $&worst"
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"
echo "idd_ua = $&idd_ua"
echo "idd_code0_ua = $&idd_code0_ua"
echo "idd_code63_ua = $&idd_code63_ua"

* CODE CHANGES
* error 100 ns after each code edge of the staircase against the late mean of
* its step, the time a trial bit has before the search strobes it
let code_error = vector(63)
let code = 1
while code < 64
  let code_error[code - 1] = abs(sense[code * 100 + 20] - current[code])
  let code = code + 1
end
let code_settle_100ns_na = vecmax(code_error) * 1e9
let worst = 0
let code = 0
while code < 63
  if code_error[code] * 1e9 ge code_settle_100ns_na
    let worst = code + 1
  end
  let code = code + 1
end
echo "code_settle_100ns_na = $&code_settle_100ns_na"
echo "code_settle_worst_to_code = $&worst"

* START-UP
* time from the start of the supply ramp until the current stays within
* 0.1 LSB of its value just before the sweep
let startup_us = 0
foreach code 0 32 63
  let trace = -i(vsense$code)
  let final = mean(trace[2300,2399])
  let outside = abs(trace[0,2399] - final) gt 0.1 * abs(lsb)
  let sample = 2399
  while sample gt 0
    if outside[sample] gt 0
      break
    end
    let sample = sample - 1
  end
  let startup_us = max(startup_us, (sample + 1) * 5e-3)
end
echo "startup_us = $&startup_us"

* OUTPUT RESISTANCE
* local resistance between neighbouring levels of the sweep
let rout_mohm = 1e9
foreach code 0 32 63
  let vlevel = vector(15)
  let ilevel = vector(15)
  let level = 0
  while level < 15
    let first = 2400 + level * 50 + 40
    let last = 2400 + level * 50 + 49
    let vlevel[level] = mean(v(out$code)[first,last])
    let ilevel[level] = mean(-i(vsense$code)[first,last])
    let level = level + 1
  end
  let slope = abs((ilevel[1,14] - ilevel[0,13]) / (vlevel[1,14] - vlevel[0,13]))
  let r = 1 / vecmax(slope) / 1e6
  let rout_mohm = min(rout_mohm, r)
  echo "rout_code$code = $&r"
end
echo "rout_mohm = $&rout_mohm"

* RECOVERY AFTER THE OUTPUT STEP
* error against the mean of the last 500 ns before the next edge
let up_at = 3400
let down_at = 5000
let error_100_na = 0
let error_300_na = 0
foreach code 0 32 63
  let trace = -i(vsense$code)
  let final_up = mean(trace[4900,4999])
  let final_down = mean(trace[6500,6599])
  let e100 = max(abs(trace[up_at + 20] - final_up), abs(trace[down_at + 20] - final_down))
  let e300 = max(abs(trace[up_at + 60] - final_up), abs(trace[down_at + 60] - final_down))
  let error_100_na = max(error_100_na, e100 * 1e9)
  let error_300_na = max(error_300_na, e300 * 1e9)
end
echo "step_error_100ns_na = $&error_100_na"
echo "step_error_300ns_na = $&error_300_na"
.endc
.end
