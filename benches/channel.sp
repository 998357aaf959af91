whole channel: power-up, calibration, then dark, mid and bright rows

* OPTIONS
.option method=gear

* PARAMETERS
.param tclk=100n
.param tramp=1u
.param tstart=10.07u
.param ireset=10u
.param vkick=0.13
.param cpd=10f
.param tread=12u
.param trow=3u

* FORCE
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vlogic_supply vlogic 0 pwl(0 0 {tramp} {vlogic})
vmid_source vmid_source 0 pwl(0 0 {tramp} {vdd/2})
rvmid vmid_source vmid 200
vsense vmid_channel vmid 0
iref iref 0 pwl(0 0 {tramp} 5u)
rref iref 0 100meg
* The reset level follows the corner: a replica transconductor sets the gate
* voltage at which a pixel sinks 10 uA, less the 0.13 V by which the row select
* couples the photodiode up when it turns on.
ireset_replica vdd reset_gate {ireset}
xreset_replica reset_gate reset_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vreset_level reset_gate vrst {vkick}

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline col colfar line
vpixel colfar pixels 0

* PIXELS
* Global reset to 2 us, exposure from 4 to 6 us, then the photodiodes hold.
* Row selects come from 3.3 V drivers through the row line's 5 kOhm and 200 fF.
vreset_row reset_drive 0 pwl(0 0 {tramp} {vdd} 2u {vdd} 2.001u 0)
rreset_row reset_drive reset 5k
creset_row reset 0 200f

xdark_pixel pixels row_dark reset vrst diode_dark 0 pixel
cpd_dark diode_dark 0 {cpd}
xmid_pixel pixels row_mid reset vrst diode_mid 0 pixel
cpd_mid diode_mid 0 {cpd}
iph_mid diode_mid 0 pwl(0 0 4u 0 4.001u 2.6n 6u 2.6n 6.001u 0)
xbright_pixel pixels row_bright reset vrst diode_bright 0 pixel
cpd_bright diode_bright 0 {cpd}
iph_bright diode_bright 0 pwl(0 0 4u 0 4.001u 10n 6u 10n 6.001u 0)

* Rows in the order dark, mid, bright, dark, bright, mid, dark. Each is held
* for 3 us, so that its final value is settled.
vrow_dark row_dark_drive 0 pwl(0 0 {tread} 0 {tread + 1n} {vdd} {tread + trow} {vdd} {tread + trow + 1n} 0
+ {tread + 3*trow} 0 {tread + 3*trow + 1n} {vdd} {tread + 4*trow} {vdd} {tread + 4*trow + 1n} 0
+ {tread + 6*trow} 0 {tread + 6*trow + 1n} {vdd})
rrow_dark row_dark_drive row_dark 5k
crow_dark row_dark 0 200f
vrow_mid row_mid_drive 0 pwl(0 0 {tread + trow} 0 {tread + trow + 1n} {vdd} {tread + 2*trow} {vdd} {tread + 2*trow + 1n} 0
+ {tread + 5*trow} 0 {tread + 5*trow + 1n} {vdd} {tread + 6*trow} {vdd} {tread + 6*trow + 1n} 0)
rrow_mid row_mid_drive row_mid 5k
crow_mid row_mid 0 200f
vrow_bright row_bright_drive 0 pwl(0 0 {tread + 2*trow} 0 {tread + 2*trow + 1n} {vdd} {tread + 3*trow} {vdd} {tread + 3*trow + 1n} 0
+ {tread + 4*trow} 0 {tread + 4*trow + 1n} {vdd} {tread + 5*trow} {vdd} {tread + 5*trow + 1n} 0)
rrow_bright row_bright_drive row_bright 5k
crow_bright row_bright 0 200f

* LOGIC
.include $ROOT/benches/trim_sar_cosim.spice

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0

* SAVE
.save v(vlogic) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vsense) i(vpixel)

* CONTROL
.control
set num_threads=1
set wr_singlescale
* the run ends with the last row, 12 us plus seven rows
tran 1n 33u 0 1n
linearize
let last = length(time) - 1
if last < 33000
  echo "error: transient stopped early"
  quit 1
end
let half = 0.5 * v(vlogic)[last]
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half)
let code = code + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let code_final = code[last]
let done_final = v(done)[last] gt half
let ipixel = i(vpixel)
let iload = i(vsense)

* pixel current over the last 400 ns of the first dark, mid and bright rows
let dark_ua = mean(ipixel[14600,14990]) * 1e6
let mid_ua = mean(ipixel[17600,17990]) * 1e6
let bright_ua = mean(ipixel[20600,20990]) * 1e6
echo "code_final = $&code_final"
echo "done_final = $&done_final"
echo "pixel_dark_ua = $&dark_ua"
echo "pixel_mid_ua = $&mid_ua"
echo "pixel_bright_ua = $&bright_ua"
wrdata channel.txt ipixel iload
.endc
.end
