# Cascode gate lines in the column

The array cascode lines moved from the bias cell, where each ran at 20 uA, into column_bias at about 5 uA each (two diode units at the old units' density, 1.6/2.7 for `vcp` and 0.79/2.8 for `vcn`). The input-side lines `vcpi` and `vcni` were separate diodes at 2.5 uA.

## Input-side lines at 0.5 uA gave the wrong gain

The first column_bias ran `vcpi` and `vcni` at 0.5 uA from single diodes lengthened five times (1.6/13.5 and 0.79/14), to keep the old current density. The long devices have a different threshold, and `vcpi` sat 26 mV below `vcp` and `vcni` 31 mV above `vcn` at tt. The input-side cascodes then set the mirror diodes' drains away from the units' and the dc bench read a gain of 7.897 and a linearity of 0.32 % at tt (7.991 and 0.093 % once fixed). A sweep of the kit's models at tt, ss_cold and ff_cold found no geometry at 0.5 uA that tracks the 2.5 uA unit within 10 mV at all three.

The input-side lines now come from `vcp` and `vcn` through res_high_po resistors (RCPI and RCNI) that carry no current, so they agree at DC at every corner and cost nothing. The resistors also keep the arrays' kicks partly off the input branch.

## Settling at ss_cold

The array lines at 5 uA sit behind about 47 kOhm (the diodes are in strong inversion at four times the units' density), and each output step kicks `vcp` by 30 to 50 mV. Settle bench, extracted amplifier (`signoff sim signoff/channel.toml settle --corner CORNER`):

| attempt | bypass on vcp and vcn | RCPI, RCNI | tt, ns | ss_cold, ns |
|---|---|---|---|---|
| 1 | 20/20 MOS, about 1 pF | 150 squares | 295 | |
| 2 | none | 150 squares | 238 | 314 |
| 3 | 10/10 MOS, about 0.25 pF | 150 squares | | 301 |
| 4 | none | 600 squares | | 307 |
| 5 | 14/14 MOS | 1200 squares | | 341 |
| 6 | 10/10 MOS | 600 squares | 231 | 272 (ss_hot 300.2) |
| 7 | 10/10 MOS | 300 squares | 217 | 282 (ss_hot 292) |

With 1 pF the kick is small but recovers with a tail of about 75 ns that is still 0.2 % of the step at 300 ns. Without a bypass the positive steps at ss_cold ring (the output error is +95, -20 and +2 mV at 100, 200 and 300 ns after the step to +5 uA). We kept attempt 7, since attempt 6 missed at ss_hot by 0.2 ns. A slow tail of about 150 ns that we first blamed on the 2 pF decoupling of the sink reference `vbs` was in fact on `repm` (doc/notes/window-follower-placement.md), but the kicked sinks (MNCP for `vcp`, the DAC's and the comparator's) still moved to an undecoupled line `vbk` of their own, so the array's kicks do not reach the replica sink's gate.
