# Logic bench and reset test

The logic bench (`benches/logic/trim_sar_tb.sv`) runs trim_sar in Icarus against the real-number channel model, which reads its parameters from `tests/cases/model_params_tt.txt`. A second model at the same injected current serves as the reference channel. It is held in calibration mode at one code at a time and strobed after 1 us, so every code that the search returns is checked against the static transition of the channel. The search keeps the highest code at which out stays below vmid, so the reference must read low at the result and high one code above it.

Every calibration is also checked edge by edge. The launching edge must raise cal, clear done and load code 32, cal must stay high until done, done must rise on the 17th rising edge counting the launching one, and the search must strobe the comparator exactly six times. Inputs change on the falling edge, because start must come from the clk domain. rst_n falls between edges, as an asynchronous reset may.

## Cases

| case | stimulus | checks |
|---|---|---|
| sweep | 385 currents from -0.75 to +0.75 uA at the column in steps of a quarter LSB referred to the input, past both ends of the DAC's range | every result at the reference's transition, every one of the 64 codes reached, the code monotonic in the current in either direction over the whole range |
| start_held | start held high for 68 cycles past done, then low for 17 | one launch, done and code held throughout |
| start_through_reset | start rises while reset is low and stays high for 34 cycles after its release, then falls and rises again | no launch, done low and code 32 while start stays high, then a normal calibration |
| reset_inside | reset for 3 cycles after each of edges 1 to 16 of a calibration at +0.3 uA, then a calibration at -0.3 uA | outputs cleared at once, no relaunch, and the new result at the reference's transition, so no stale code or done |
| back_to_back | calibrations at -0.3 and +0.3 uA with start low for one cycle between them | both results at the reference's transition and unequal |

Each case counts its own failures, prints a line that names it and up to five messages, and the bench prints the total. `scripts/logic.tcl` compiles and runs the reset test and the bench, fails when either does not compile, stops, reports an error, misses its `$finish` or leaves a case line out, and prints `failures` and `reset_unknowns`.

## Reset test

The reset test (`benches/logic/trim_sar_reset_tb.sv`) runs trim_sar alone with start and cmp low. rst_n starts high and falls one time step later, because an asynchronous reset that is low from time 0 never fires in simulation. The outputs (cal, strobe, done and the six code bits) are sampled one step after reset falls and after every clock edge for 4 cycles of reset and 6 cycles after its release, and `reset_unknowns` counts the output bits that were x or z at any sample. With the reset of code removed from the RTL, in a copy outside the project, it reads 6.

## Results

| figure | value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| codes reached in the sweep | 64 of 64, falling as the current rises |

The figures come from the logic bench (`signoff sim signoff/channel.toml logic --corner tt`). It runs in about 4 s.

## Planted fault

`tests/faults/sar_level_start.patch` makes launch take start as a level while the search is idle, in place of its rising edge. A start held high past done then launches the next calibration at once. On a copy of the project with the patch applied, the bench reads 102 failures (start_held 66, start_through_reset 33, back_to_back 3), and the sweep and reset_inside cases still pass, because they lower start right after done.
