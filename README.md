# orrery-column

orrery-column is a current-mode column readout channel for a 3.3 V automotive camera sensor on SKY130. A class AB push-pull current amplifier of gain 8, built from complementary wide-swing cascode mirrors with resistive compensation, takes the column current of a three-transistor pixel after a 5 uA dark level has been added back, and drives a 20 kOhm load at a mid-rail reference. During frame blanking a StrongARM comparator and a SAR state machine at 1.8 V search a 6-bit trim DAC code that cancels the output offset left by up/down mirror mismatch.

```
                 one column of 64 (spice/column.spice)           vdd 3.0-3.6 V    vmid (vdd/2)
 vrst  rs<k>   ..........................................................................
   |     |     :                                            |                 |          :
 [pixel] x3 ---+-- column line 2 pF --+--> [amp] x8 --out---+--[rload 20k]----+          :
 (pd model)    :                      |   class AB   |      +--[trim_dac] <- 6 x level_up :
               :      [dark_source] --+   vgn, vgp   |      +--[comparator] --> level_down --> cmp
               :            ^                        |               ^ strobe, cal   :
               :      [column_bias] -----------------+   vcp, vcn, replica source and sink
               :            ^ ibp[k] 1 uA   ^ vbpc, repm (voltages, decoupled here)  :
               :............|...............|.......................................:
                            |               |
 iref 5 uA --> [bank]: iref mirror, 64 current outputs, window point filtered at 10 kHz,
               window follower on repm, power-up bypass of the filter
                                             trim_sar 1.8 V: start -> cal, code[5:0], strobe
```

The pixel, its photodiode model and the row drivers belong to the testbenches. A bank (`bank`) serves 64 columns, and each column (`spice/column.spice`) rebuilds every gate whose source sits on a rail from the bank's current, on its own rails. The channel (`spice/channel.spice`) is one column with a bank of its own, everything from the column line to `cmp`.

## Results

The figures come from `signoff run signoff/channel.toml`, in which the amplifier is simulated from its extracted layout (capacitance only) and every other cell from its schematic netlist, unless a row names another run. The drawn amplifier alone is judged by `signoff run signoff/amp.toml`. Input current is the current that the selected row draws from the column beyond the 5 uA dark level, and load current flows from `out` into `vmid`.

| parameter | tt | worst corner | limit | source |
|---|---|---|---|---|
| current gain, at codes 24, 32 and 40 | 7.988 | 7.974 (sf_cold), 7.995 (ff_cold) | 7.76 to 8.24 | dc, extracted amp |
| deviation from best-fit line, % of 40 uA | 0.150 | 0.379 (ss_hot) | 0.5 | dc, extracted amp |
| -3 dB bandwidth at zero input, MHz | 7.61 | 6.09 (ss_hot) | at least 6 | ac, extracted amp |
| gain peaking at -5, 0 and +5 uA, dB | 0 | 0.022 (sf_cold) | 1.0 | ac, extracted amp |
| settling to 0.1 %, ns | 223 | 276 (ss_hot) | 300 | settle, extracted amp |
| overshoot of a full-scale step, % of the step | 3.53 | 6.27 (sf_cold), missed | 5 | settle, extracted amp |
| recovery after 1 us at +10 uA, ns | 217 | 293 (ss_hot) | 300 | overrange, extracted amp |
| input-branch current after supply ramp, uA (reference with the supply, and 5 us late) | 5.16, 5.16 | 4.60 (sf_cold) | 3.5 to 7.0 | startup, extracted amp |
| offset after calibration, uA | -0.398 | -0.935 (tt, 30 samples), missed | -0.6 to 0.6 | cal, extracted amp with trim_sar in d_cosim |
| offset after calibration at the corners without mismatch, uA | -0.398 | 1.171 (ss_cold), missed | -0.6 to 0.6 | cal, as above |
| offset before trim, uA, 30 samples | sigma 1.070, missed | -2.12 to 1.98 | sigma at most 1.0 (stretch) | cal, extracted amp |
| supply current, one column with a bank of its own, uA | 159.0 | | 170 (tt only) | supply, extracted amp |
| supply current while calibrating (cal high, no row selected, strobe at 10 MHz), one column with a bank of its own, uA | 167.6 | | 170 (tt only) | supply, extracted amp |
| supply current, one column with a 64th of its bank, uA | 67.5 | | 67.7 (tt only) | supply, extracted amp |
| trim DAC supply current at code 32, uA | 2.87 | | 3 (tt only) | dac, schematic |
| input-referred noise to 20 MHz, nA rms | 12.44 | | 15 (stretch, tt only) | noise, .noise estimate, extracted amp |
| load ripple for 10 mV peak on vdd at 100 kHz, nA pp | 34.5 | 42.0 (sf_cold), missed | 40 | psrr, extracted amp |
| load ripple for 10 mV peak on vdd at 1 MHz, nA pp | 49.5 | 55.4 (ss_cold), missed | 40 | psrr, extracted amp |
| array: settling of three columns stepping together, ns | 288 | 294 (ss_hot) | 300 | array, extracted amp, 60 stand-in columns |
| array: disturbance of a quiet column 300 ns after the step, nA | 34.8 | 98.8 (sf_cold), missed | 40 | array, as above |
| calibrated code against a static code sweep, codes | 0 | 1 (ss_hot) | 1 | trim, extracted amp with trim_sar in d_cosim |
| whole channel settling after row changes, ns | 219 | 275 (ss_hot) | 300 | channel, extracted amp with trim_sar in d_cosim |
| output resistance of amp and DAC at the swing ends, MOhm | 3.17, missed | 0.554 (ss_hot), missed | at least 5 (the plan's budget) | dc, extracted amp |
| window follower phase margin, one column, degrees | 106 | 104 (ff_cold) | at least 60 | window_loop, extracted amp |
| window follower phase margin with 64 columns on repm, degrees | 101 | no loop gain at ss_hot and sf_cold, missed | at least 60 | window_loop, extracted amp |
| model's calibrated code against the transistors', worst of 5 known currents, codes | 0 | 1 (ss_hot) | 1 | model: model, against extracted amp with trim_sar in d_cosim |
| rms column offset over the model's 256-column frame before trim, uA | 1.069 | 1.680 (ss_cold) | printed | model, columns from mismatch samples with extracted amp |
| rms column offset over the same frame after calibration, uA | 0.447 | 1.184 (ss_cold), missed | 0.6 (own row) | model, as above |
| failures of the logic bench | 0 | | 0 | logic: RTL and model in Icarus |
| outputs unknown after reset | 0 | | 0 | logic: RTL in Icarus |
| route and antenna violations of trim_sar | 0 | | 0 | flow: routed layout |
| worst setup and hold slack, slow and fast corners, 5 % derate, ns | | 48.36 setup, 0.145 hold (fast) | at least 0 | flow: routed layout, OpenRCX parasitics |

The bandwidth row is read at zero input. At the swing ends the ac bench reads lower figures, at ss_hot 5.73 MHz at -5 uA and 5.41 MHz at +5 uA, both below 6 MHz, while settling over the whole range meets its row. The supply bench splits the supply current at tt into the bank (92.9 uA with 64 columns attached) and one column, and the DAC draws no more than its output current and its unit bias. While calibrating, the dark level is steered into the comparator's bias and the comparator's latch runs on vlogic (doc/notes/comparator-calibration-supply.md). Every row marked missed stands in `signoff/pending` with its figures. The offset rows missed because the read-mode dark level now reaches the column through the bank's output and the column's P diode. Its ratio to the reference moves by -2 to +3 % over the corners and carries the outputs' mismatch, and the calibration, which runs with the dark level steered out of the column, can't remove it (doc/notes/bank-dark-matching.md). The shared window follower runs out of loop gain with 64 columns on `repm` at ss_hot and sf_cold, which sets the array's crosstalk there (doc/notes/window-follower-placement.md, doc/notes/array.md). The amplifier's layout is 58.1 x 145.8 um (8,470 um2), so it fits a column pitch of 60 um, and it passes DRC (KLayout's deck and Magic's full rules) and LVS; its over-range recovery relies on a 5.6 fF out-to-vgp comb that is drawn as wiring and so is simulated only from the extracted layout. Every crossing of process, supply, temperature and resistor corner was run once outside CI by `make crossings` on the first bias cell (doc/notes/crossings.md); it has not been run on the bank. The array bench places columns at a 60 um pitch with vdd and vss on 20 um of metal5 (0.086 Ohm a column) and stands in for 60 columns with the column's own netlist at m = 60 (doc/notes/array.md). The two frame figures are recorded as goals of the locked limits, through the own rows `model_fpn_before` and `model_fpn_after` that read them.

The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the spec folders of the last whole sign-off runs, with min, typical and max over the corners and samples and the source of every row.

## Running

Two commands from the project's root:

```
make channel    # the main job: the whole channel at typical, printing its figures
make test       # the tests: measurement and fit tests, then the whole sign-off
```

`make test` needs the sign-off tool `signoff` on the path. It draws the amplifier, then runs `signoff run signoff/amp.toml` (DRC, LVS, extraction and the drawn amplifier's bandwidth at five corners) and `signoff run signoff/channel.toml` (every bench at tt, ss_hot, ss_cold, ff_cold and sf_cold, among them the supply rejection and the array of one bank with four whole columns and 60 stand-ins, the 30-sample mismatch runs, the model bench at every corner, the logic bench and the flow, and the planted faults, on the extracted amplifier), and writes a copy of the datasheet into `build/datasheet/`. The last line of each run is its verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run` installs what is missing and calls `make test`.

Other targets:

```
make model        # the model bench at tt: block runs, transistor and model calibrations, the 256-column frame
make logic-bench  # the logic bench and the reset test in Icarus
make flow         # trim_sar through the OpenROAD flow and its timing at the slow and fast corners
make datasheet    # doc/datasheet.md and its plots, from build/signoff/channel/spec and build/signoff/amp/spec
make bank64       # one bank with 64 whole columns at tt, run once outside CI (doc/notes/array.md)
```

`make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and resistor corner that the specification's ranges allow. It is run once outside CI, and its results are in doc/notes/crossings.md.

The flow needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Magic, Netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh with tcltest and tcllib, gnuplot (Debian's gnuplot-nox) and ImageMagick for the pictures, and the sky130A kit under `$PDK_ROOT`.

## Views

| view | where |
|---|---|
| leaf cells (xschem schematic and symbol) | `xschem/CELL.sch`, `xschem/CELL.sym`, drawn; picture of the amplifier in `doc/amp_schematic.png` (`make schematic-png`) |
| amplifier layout, one Magic Tcl script | `layout/amp.tcl`, run by `make layout` into `build/layout/`; picture in `doc/amp_layout.png` (`make layout-png`) |
| column and channel tops, hand-written SPICE | `spice/column.spice` (one column), `spice/channel.spice` (one column with a bank of its own) |
| array bench, one bank with whole and stand-in columns | `scripts/array.tcl`, its measures in `scripts/measure.tcl`; doc/notes/array.md |
| sheet typed out by a script | `xschem/trim_dac.sch`, written by `xschem/gen/trim_dac.py` |
| calibration logic | `rtl/trim_sar.sv` |
| real-number model of the channel | `model/channel_model.sv`; its bench `scripts/model.tcl` with decks in `benches/model/`; doc/notes/model.md |
| logic bench and reset test | `benches/logic/`, run by `scripts/logic.tcl`; doc/notes/logic-bench.md |
| OpenROAD flow of trim_sar | `flow/flow.tcl`, `flow/config.mk`, `flow/constraint.sdc`; doc/notes/flow.md |
| datasheet | `doc/datasheet.md`, generated by `scripts/datasheet.tcl` from `doc/datasheet.md.in` |
| testbenches | `benches/*.sp` |
| measurements (line fit, settling, the model's fits) | `scripts/measure.tcl`, `scripts/linefit.tcl`, `scripts/settle.tcl`, `scripts/modelfit.tcl`, tested by `tests/*.test` |
| device diagnostics, run with `--schematic` | benches `margins`, `cal_devices`, `noise_devices` in `signoff/channel.toml`, which no row reads |
| crossing runs | `scripts/crossings.tcl`, run by `make crossings` |
| sign-off configurations and pending list | `signoff/channel.toml`, `signoff/amp.toml`, `signoff/pending` |
| design review and design notes | `doc/design_review.rst`, `doc/notes/` |

Each 8-unit array is one bus instance, for example `MPU[1..8]`, which xschem netlists as eight instances `XMPU1` to `XMPU8`, so every unit keeps its own mismatch draw.

## Ports

| signal | direction | domain | description |
|---|---|---|---|
| col | in | analog | column line, rests near 1.4 V |
| out | out | analog | load node, vmid plus or minus 1.0 V at full scale |
| vmid | in | analog | mid-rail reference from the system |
| iref | in | analog | 5 uA reference current drawn by the system |
| code[5:0] | in | 1.8 V | trim code; code c adds (c - 31.5) x 125 nA to out |
| cal | in | 1.8 V | steers the dark level out of the column into the comparator, where it biases the preamplifier |
| strobe | in | 1.8 V | comparator clock, evaluates while high |
| cmp | out | 1.8 V | high when out is above vmid |
| vdd | supply | | 3.0 to 3.6 V |
| vddi | supply | | the amplifier's input-side P mirror, joined to vdd in the system and kept apart so that the input-branch current can be sensed |
| vlogic | supply | | 1.60 to 1.95 V |
| vss | supply | | ground |

trim_sar adds `clk` (10 MHz), `rst_n`, `start` and `done`. A calibration begins on a rising edge of `start`, takes 17 clock cycles, and holds its code and `done` until the next rising edge of `start`.

## Blocks

| cell | function |
|---|---|
| pixel | reset, transconductor and row select; 0 to 10 uA into the column |
| bank | shared by 64 columns: takes iref, sends each column 1 uA for its P reference, makes the window point between P and N mirror-diode replicas, filters it at 10 kHz and holds the replica common node with the window follower |
| column_bias | each column's own biases, rebuilt on its rails from the bank's current: dark-source gate, replica source and sink, the array cascode gates, the DAC's sink and the comparator's cascode-gate source |
| dark_source | cascoded PMOS mirror, 5 uA into the column, steered into the comparator's bias diode while cal is high |
| amp | class AB push-pull current amplifier of gain 8, drawn in Magic (60 x 165 um) |
| trim_dac | 6-bit sign-magnitude current-steering DAC, LSB 125 nA, plus and minus 31.5 LSB |
| rload | 20 kOhm res_high_po from out to vmid |
| comparator | preamplifier on vdd with a 2.5 uA tail mirrored from the steered dark level, StrongARM latch and set-reset latch on vlogic clocked by strobe directly; held in read mode, and sinks half an LSB from out while calibrating so that the residue is centred |
| level_up | 1.8 V to 3.3 V shifter with true and complement outputs, for the code bits and cal |
| level_down | output buffer on vlogic for cmp, with a thick-oxide input |
| trim_sar | SAR state machine, simulated inside ngspice through d_cosim |
