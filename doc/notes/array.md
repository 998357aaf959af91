# Array bench

The `array` bench (`scripts/array.tcl`) runs one bank with four whole columns: three step together among -5, 0 and +5 uA with 1 ns edges and a quiet one sits at zero input. The other 60 columns of the bank are stood in for by one more copy of the column's own netlist in which every kit device, resistor and capacitor is 60 times in parallel (`m = 60` on the kit devices), so they load every rail and shared line as 60 columns would and step with the others. No controlled source stands in for anything.

## Rails and lines

Columns sit at a 60 um pitch, the amplifier's width. The bank and the supply pads are at position 0, and the rails and lines run along the row of columns. Resistance per pitch, at the kit's nominal sheet resistance:

| net | metal and width | resistance per column |
|---|---|---|
| vdd, vss | metal5, 20 um | 0.0855 Ohm |
| vmid | metal4, 5 um | 0.564 Ohm |
| shared voltage lines (`vbpc`, `repm`) | metal3, 2 um | 1.41 Ohm |
| each column's current line from the bank | metal2, 0.5 um | 15 Ohm |

The whole columns sit at positions 16, 32, 48 and 64, the quiet one at 64, the far end, where the rails drop most. The 60 stand-in columns sit at 32, their mean position, which gives the same drop at the far end as the load spread along the rail.

## Figures

`array_settle` is the worst settling of the three stepping columns, to 0.1 % of each step against settled operating points at the three levels; `crosstalk` is the quiet column's largest distance from its value before a step, from 300 ns after the step to the next one (`measure::disturbance`, tested in `tests/measure.test`). One corner takes about 2 minutes on one core with KLU.

The figures of the sign-off run are in the README. At sf_cold and the other corners where the shared window follower has no loop gain left with 64 columns on `repm` (row window_phase_margin_64), the quiet column's disturbance rises past 40 nA.

## Whole bank

`make bank64` runs the same script with 64 whole columns, 63 stepping and the quiet one at the far end, at tt. A first run, with the first cut of the bank and the sparse solver, took 36 minutes to reach the start of the transient and held 14 GB of memory, and was stopped there. The deck now uses KLU, and the whole-bank run has not been repeated, so its result is still open.
