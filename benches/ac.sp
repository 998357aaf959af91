* amp small-signal current gain and input impedance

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
.include $ROOT/benches/read_mode.spice

* column line, 750 Ohm and 2 pF in ten sections
.include $ROOT/benches/column_line.spice
xline colnear colfar line
vzin colnear col 0

* pixel: the dark level drawn from the far end, iin pushed in
ipix colfar 0 {iq}
iin 0 colfar dc 0 ac 1
rpix colfar 0 100meg

* DUT
.include $ROOT/spice/channel.spice
xdut col out vmid_channel iref code5 code4 code3 code2 code1 code0 cal strobe cmp
+ vdd vddi vlogic 0 channel
* the amplifier's input branch has its own supply pin, sensed here
vsense_in vdd vddi 0
vsense vmid_channel vmid 0
ccmp cmp 0 5f

* CONTROL
* The response is taken at zero input and at both swing ends, -5 and +5 uA,
* where one half carries the class AB peak and its mirror is least damped.
* Each point prints its peaking under peaking_db, so that all three are
* judged; the bandwidth row reads the zero-input bw_mhz, and the swing ends
* print theirs as bw_mhz_neg and bw_mhz_pos.
.control
set num_threads=1
set wr_singlescale
save i(vsense) i(vzin) v(col)
foreach input 0 -5e-6 5e-6
  alter iin dc = $input
  if $input < 0
    set suffix = "_neg"
    set response = "ac_neg.txt"
  else
    if $input > 0
      set suffix = "_pos"
      set response = "ac_pos.txt"
    else
      set suffix = ""
      set response = "ac.txt"
    end
  end
  ac dec 40 10k 200meg
  let gain = mag(i(vsense))
  wrdata $response gain
  let low = gain[0]
  let peak = vecmax(gain)/low
  let peaking = 20*log10(peak)
  if peaking < 0
    let peaking = 0
  end
  let edge = low/sqrt(2)
  meas ac f3db when gain=edge fall=1
  let bw = f3db/1e6
  let zin = mag(v(col)/i(vzin))
  meas ac z1meg find zin at=1meg
  let zin_k = z1meg/1e3
  let low_gain = low
  echo "low_gain$suffix = $&low_gain"
  echo "bw_mhz$suffix = $&bw"
  echo "peaking_db = $&peaking"
  echo "zin_kohm$suffix = $&zin_k"
end
.endc
.end
