model column offsets under mismatch

* OPTIONS
.option gmin=1e-15

* CIRCUIT
.include $ROOT/benches/model/blocks.spice

* CONTROL
* Column k is mismatch sample k: the header draws anew at each reset, from
* the seed set just before it. The loop counter is made before the first op,
* so that it outlives the op plots, and each op plot is dropped once read,
* because the run slows as they pile up.
.control
set num_threads=1
let column = 1
let columns = 256
while column le columns
  setseed $&column
  reset
  op
  let load_ua = i(vsense) * 1e6
  let dark_ua = i(vsense_dark) * 1e6
  let branch_ua = i(vsense_in) * 1e6
  let drawn_ua = i(vcolumn) * 1e6
  echo "column $&column $&load_ua $&dark_ua $&branch_ua $&drawn_ua"
  destroy all
  let column = column + 1
end
.endc
.end
