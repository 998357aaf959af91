# Output resistance at the swing ends

The plan budgets more than 5 MOhm for amplifier and DAC together over out = vmid plus or minus 1.0 V, so that the 20 kOhm load takes less than 0.5 % of the current. The dc bench reads the smaller of the two output resistances at -5 and +5 uA input from a 10 Hz point with vmid driven (row amp_output_resistance). It misses at every corner, and by most at ss_hot, so the row stays on the pending list with its best figure.

## Why

At ss_hot (3.0 V, 125 C, load 24.1 kOhm) out reaches 2.47 V at +5 uA, which leaves 0.53 V for a P unit and its cascode while they carry the class AB peak of 7.9 uA per unit. The unit (12.3/2.7) needs 0.33 V of Vdsat there and the 39/1 cascode 0.14 V, so the two together keep about 60 mV of saturation margin, 25 to 35 mV each. The N side at -5 uA is the same. Near the edge of saturation the unit's output conductance is high, and the cascode multiplies a small resistance. Reaching 5 MOhm would need about 100 mV of margin on each device, which means units of a much higher W/L (lower Vdsat). That raises gm/Id and with it the mirror mismatch that the offset before trim and the DAC's range already limit (doc/notes/mirror-sizing.md).

The linearity row, which this budget was meant to protect, is met at every corner and at the trimmed codes 24 and 40 (at most 0.32 % of 40 uA), because the resistance falls only over the last tens of millivolts of the swing.

## Attempts

| attempt | circuit | figure | run |
|---|---|---|---|
| 1 | first cut, 13/1 and 6/1 cascodes from plain diodes | P cascode 136 mV and N cascode 78 mV out of saturation at ss_hot, linearity 0.655 % | `signoff sim signoff/channel.toml dc --corner ss_hot` on the first cut |
| 2 | 39/1 and 18/1 cascodes, gate lines that track the unit's Vdsat at 4 times its density | 0.675 MOhm at ss_hot (tt 4.19, ss_cold 3.04, ff_cold 4.65, sf_cold 2.59) on the extracted amplifier | `signoff sim signoff/channel.toml dc --corner X` |
| 3 | 60/1 and 28/1 cascodes, same bias | 0.76 MOhm at -5 uA and 1.00 MOhm at +5 uA at ss_hot on the schematic, and the bandwidth fell from 7.47 to 7.03 MHz | a variant of the amp schematic, run once outside CI |

We kept attempt 2. Attempt 3 bought 10 to 25 % of resistance for 6 % of bandwidth, and the bandwidth row has less margin than the resistance budget has meaning.
