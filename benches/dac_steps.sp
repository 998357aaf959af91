trim_dac static steps over the 64 codes, for the mismatch samples

* OPTIONS
.option abstol=1e-14

* FORCE
vsupply vdd 0 {vdd}
vground vss 0 0
vmid vmid_source 0 {vdd/2}
rvmid vmid_source vmid 200

* iref sink, a copy of the bias cell's 1 uA mirror, as in the dac bench
vbias_supply vbias 0 {vdd}
ibias vbias nbias 2.5u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsink iref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.1 L=4 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
cw iref vss 10f

* switch drive, true and complement through 1 kOhm, set per code below
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 0
vd5 d5_source 0 0
vdb0 db0_source 0 {vdd}
vdb1 db1_source 0 {vdd}
vdb2 db2_source 0 {vdd}
vdb3 db3_source 0 {vdd}
vdb4 db4_source 0 {vdd}
vdb5 db5_source 0 {vdd}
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

* DUT
xdut out d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref vdd vss trim_dac
vsense load out 0
xload load vmid vss rload

* CONTROL
* The same definitions as the dac bench's staircase, from operating points.
.control
set num_threads=1
let level = @vdb0[dc]
let current = vector(64)
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let high = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let true_v = high * level
    let complement_v = (1 - high) * level
    alter vd$bit dc = $&true_v
    alter vdb$bit dc = $&complement_v
  end
  op
  let current[code] = -i(vsense)
  destroy all
  let code = code + 1
end

* A step of the wrong sign reads at least 1 LSB away from its ideal, and so
* does every step of a staircase that falls as a whole.
let lsb = (current[63] - current[0]) / 63
let steps = current[1,63] - current[0,62]
let dnl = steps / abs(lsb) - 1
let lsb_na = lsb * 1e9
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_lsb = vecmin(steps) / abs(lsb)
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
