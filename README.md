# orrery-column

orrery-column is a current-mode column readout channel for a 3.3 V automotive camera sensor on SKY130. A class AB push-pull current amplifier of gain 8, built from complementary wide-swing cascode mirrors with resistive compensation, takes the column current of a three-transistor pixel after a 5 uA dark level has been added back, and drives a 20 kOhm load at a mid-rail reference. During frame blanking a StrongARM comparator and a SAR state machine at 1.8 V search a 6-bit trim DAC code that cancels the output offset left by up/down mirror mismatch.

```
            vrst  rs<k>                               vdd 3.0-3.6 V      vmid (vdd/2)
              |     |                                      |                 |
 pd model -> [pixel] x3 --+-- column line 2 pF --+--> [amp] x8 --out--+--[rload 20k]--+
                          |                      |   class AB         |                |
       iref -> [bias] -> [dark_source] 5 uA      |                    +--[trim_dac]    |
                 |                               |                    |   ^ 6 x level_up
                 +--> amp replica, dac unit      |                    +--[comparator]--+
                                                 |                        ^ strobe   | q
                                                 |                   level_up    level_down
                                                 |                        \         /
                                          cal -> level_up -> dark     [trim_sar] 1.8 V
```

The pixel, its photodiode model and the row drivers belong to the testbenches. Everything from the column line to `cmp` is the channel (`spice/channel.spice`).

## Results

All figures come from the schematic netlists (no layout is drawn yet), from `signoff run signoff/channel.toml` unless a row names another run. Input current is the current that the selected row draws from the column beyond the 5 uA dark level, and load current flows from `out` into `vmid`.

| parameter | tt | worst corner | limit | source |
|---|---|---|---|---|
| current gain | 7.994 | 7.973 (ss_hot) | 7.76 to 8.24 | dc, schematic |
| deviation from best-fit line, % of 40 uA | 0.046 | 0.655 (ss_hot) | 0.5 | dc, schematic |
| -3 dB bandwidth, MHz | 9.35 | 7.63 (ss_hot) | at least 6 | ac, schematic |
| gain peaking, dB | 0.0005 | 0.003 (ss_cold) | 1.0 | ac, schematic |
| settling to 0.1 %, ns | 243 | 400 (ss_cold) | 300 | settle, schematic |
| input-branch current after supply ramp, uA | 4.80 | 4.23 (ss_cold) | 3.5 to 7.0 | startup, schematic |
| offset after calibration, uA | -0.147 | -0.535 (tt, 30 mismatch samples) | -0.6 to 0.6 | cal, schematic with trim_sar in d_cosim |
| offset before trim, uA, 30 samples | sigma 1.33 | -3.04 | -4.0 to 4.0 (stretch) | cal, schematic |
| supply current, uA | 73.6 | | 170 (tt only) | supply, schematic |
| input-referred noise to 20 MHz, nA rms | 12.3 | | 15 (stretch, tt only) | noise, .noise estimate, schematic |
| calibrated code against a static code sweep, codes | 0 | 0 | 1 | trim, schematic with trim_sar in d_cosim |
| whole channel settling after row changes, ns | 251 | 753 (ss_hot) | 300 | channel, schematic with trim_sar in d_cosim |

Offset after calibration at the other corners, without mismatch, is -0.121 uA (ss_hot), -0.045 uA (ss_cold) and -0.185 uA (ff_cold), from `signoff sim signoff/channel.toml cal --corner CORNER --samples 0`. Rows that are not met yet, and every part not built yet, are listed with their figures in `signoff/pending`.

## Running

Two commands from the project's root:

```
make channel    # the main job: the whole channel at typical, printing its figures
make test       # the tests: schematic tables, measurement tests, then the whole sign-off
```

`make test` needs the sign-off tool `signoff` on the path. It runs every bench at tt, ss_hot, ss_cold and ff_cold and the 30-sample mismatch run, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run` installs what is missing and calls `make test`.

The flow needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, tclsh with tcltest, and the sky130A kit under `$PDK_ROOT`.

## Views

| view | where |
|---|---|
| leaf cells (xschem schematic and symbol) | `xschem/CELL.sch`, `xschem/CELL.sym` |
| device tables that type out the schematics | `xschem/CELL.tcl`, run by `make schematics` through `scripts/schematic.tcl`; `pixel.sch` is drawn by hand |
| channel top, hand-written SPICE | `spice/channel.spice` |
| calibration logic | `rtl/trim_sar.sv` |
| testbenches | `benches/*.sp` |
| measurements (line fit, settling) | `scripts/measure.tcl`, `scripts/linefit.tcl`, `scripts/settle.tcl` |
| sign-off configuration and pending list | `signoff/channel.toml`, `signoff/pending` |
| design review and design notes | `doc/design_review.rst`, `doc/notes/` |

Do not edit a typed-out `.sch` by hand. Edit its table and run `make schematics`, because `make test` fails when a committed schematic differs from its table.

## Ports

| signal | direction | domain | description |
|---|---|---|---|
| col | in | analog | column line, rests near 1.4 V |
| out | out | analog | load node, vmid plus or minus 1.0 V at full scale |
| vmid | in | analog | mid-rail reference from the system |
| iref | in | analog | 5 uA reference current drawn by the system |
| code[5:0] | in | 1.8 V | trim code, 32 gives zero |
| cal | in | 1.8 V | steers the dark level away and biases the preamplifier |
| strobe | in | 1.8 V | comparator clock, evaluates while high |
| cmp | out | 1.8 V | high when out is above vmid |
| vdd | supply | | 3.0 to 3.6 V |
| vlogic | supply | | 1.60 to 1.95 V |
| vss | supply | | ground |

trim_sar adds `clk` (10 MHz), `rst_n`, `start` and `done`. A calibration begins on a rising edge of `start`, takes 17 clock cycles, and holds its code and `done` until the next rising edge of `start`.

## Blocks

| cell | function |
|---|---|
| pixel | reset, transconductor and row select; 0 to 10 uA into the column |
| bias | takes iref and makes the gate lines, the replica current and the sinks for the DAC and comparator |
| dark_source | cascoded PMOS mirror, 5 uA into the column, steered to vss while cal is high |
| amp | class AB push-pull current amplifier of gain 8 |
| trim_dac | 6-bit bipolar current-steering DAC, LSB 125 nA |
| rload | 20 kOhm res_high_po from out to vmid |
| comparator | preamplifier, StrongARM latch and set-reset latch |
| level_up | 1.8 V to 3.3 V shifter with true and complement outputs |
| level_down | 3.3 V to 1.8 V shifter for cmp |
| trim_sar | SAR state machine, simulated inside ngspice through d_cosim |
