trim_dac code staircase and output resistance

* OPTIONS
.option method=gear

* PARAMETERS
.param tcode=1u
.param tedge=5n
.param vforce_low={vdd/2 - 1}
.param vforce_high={vdd/2 + 1}

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
rvmid vmid_source vmid 200
vmid vmid_source 0 {vdd/2}
iref iref 0 1u
rref iref 0 100meg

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

* second copy held at code 32 with out forced below and above vmid
vforce_supply vdd_force 0 {vdd}
iref_force iref_force 0 1u
rref_force iref_force 0 100meg
vhigh bit_high_source 0 {vdd}
rhigh bit_high_source bit_high 1k
vlow bit_low_source 0 0
rlow bit_low_source bit_low 1k
vforce force 0 pwl(0 {vforce_low} {32*tcode} {vforce_low} {32*tcode+tedge} {vforce_high})

* DUT
xdut dac_out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref vdd vss trim_dac
vsense out dac_out 0
xload out vmid vss rload
cload out vss 0.3p

xforced forced_out bit_high bit_low bit_low bit_low bit_low bit_low
+ bit_low bit_high bit_high bit_high bit_high bit_high iref_force vdd_force vss trim_dac
vsense_force force forced_out 0

* SAVE
.save i(vsense) i(vsense_force) i(vsupply)

* CONTROL
.control
set num_threads=1
tran 5n 64u
linearize vsense#branch vsense_force#branch vsupply#branch
if length(time) < 12801
  echo "error: transient stopped early"
  quit 1
end

* current into out, averaged late in each code step
let sense = -vsense#branch
let current = vector(64)
let code = 0
while code < 64
  let first = (code + 0.75) * 200
  let last = (code + 0.95) * 200
  let current[code] = mean(sense[first,last])
  let code = code + 1
end
let forced_low = -mean(vsense_force#branch[5600,6300])
let forced_high = -mean(vsense_force#branch[12000,12700])
let supply = -mean(vsupply#branch[6550,6590])

* endpoint line
let lsb = (current[63] - current[0]) / 63
let steps = current[1,63] - current[0,62]
let dnl = steps / lsb - 1
let index = vector(64)
let inl = (current - current[0]) / lsb - index

let lsb_na = lsb * 1e9
let zero_code_ua = current[32] * 1e6
let min_ua = vecmin(current) * 1e6
let max_ua = vecmax(current) * 1e6
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let iout_low_ua = forced_low * 1e6
let iout_high_ua = forced_high * 1e6
let rout_mohm = 2 / (forced_low - forced_high) / 1e6
let idd_ua = supply * 1e6
echo "lsb_na = $&lsb_na"
echo "zero_code_ua = $&zero_code_ua"
echo "min_ua = $&min_ua"
echo "max_ua = $&max_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "iout_low_ua = $&iout_low_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "rout_mohm = $&rout_mohm"
echo "idd_ua = $&idd_ua"
.endc
.end
