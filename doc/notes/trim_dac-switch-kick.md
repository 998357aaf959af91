# trim_dac units kick their gate line when they switch

With the dumps removed, a unit that leaves out stops conducting, and a unit that joins it starts from zero current. We first tried exactly that on the previous cell, with the dump switches taken out and nothing else changed. The code then settled far too slowly for the search, which sets a trial bit on one clock edge and strobes it about 100 ns later.

| transition (design-time deck, tt) | error 100 ns after the edge, nA |
|---|---|
| 32 to 48, 16 P units on | 311 |
| 16 to 8, 16 N units on and 8 off | -523 |
| 63 to 0, P half off and N half on | -1777 |

## Cause

A unit that is off sits at VDS = 0, with its channel fully inverted. In saturation the channel holds about a third less charge, so 16 units turning on take roughly 50 fC from their gate line. vbp and vbn carry about 2 pF of unit gates behind the 1/gm of a 1 uA reference, which recovers with a time constant of 100 ns (N) to 250 ns (P). The same run with the unit gates driven from ideal copies of vbp and vbn settled within 15 nA at 100 ns on every transition, so the gate lines, and not the units' own channels or the cascode lines, set the tail.

A faster line needs about 80 uS on each line, several microamperes of buffer current that the 3 uA budget does not hold. A larger line capacitor scales the kick down only as fast as it slows the recovery.

## Fix

Each enable also drives a MOS capacitor on the same gate line, of the unit's own device type, with its gate on the line and its source and drain on the enable (MPK0 to MPK4 and MPKH on vbp, MNK0 to MNK4 and MNKH on vbn). When a bit turns on, its capacitor's channel fills as the units' channels empty. The width scales with the bit, 0.52 um per P unit at L 12 and 0.43 um per N unit at L 11. A linear capacitor cancelled the kick at tt as well, but left errors of -98 to +108 nA on the 16-unit N step over the corners, against -63 to +64 nA for the MOS capacitors, whose channel charge follows the units' overdrive.

The enables come from a NAND and an inverter per bit and half (P on d5 and dk, N on db5 and dbk), so that a capacitor moves only when its units do, including the change of half at the first decision. A clamp (MPCL, MNCL) ties the drain of an off unit to its own rail, which makes the turn-off as quick as the turn-on and gives the off state a defined node.

## Residue over the corners

Design-time deck outside benches/ on the schematic netlist, the DAC alone with out held at vmid through the load, error 100 ns after each edge against the mean 900 to 950 ns after it. The transitions are those of the search.

| transition | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| 32 to 48, 16 P units on | 5 | 16 | 9 | -10 | 8 |
| 32 to 56, 24 P units on | 1 | 27 | 7 | -34 | 5 |
| 32 to 16, change of half, 15.5 N units on | -15 | -63 | 54 | 39 | -42 |
| 16 to 8, 16 N units on and 8 off | 13 | -27 | 64 | 55 | 23 |
| 8 to 16, 16 N units off and 8 on | -16 | 3 | -44 | -38 | -15 |
| 16 to 24, 8 N units off | -8 | 2 | -23 | -18 | -7 |
| 32 to 31, change of half, 1 LSB | -18 | -27 | -17 | -11 | -27 |

The P half settles within 34 nA (0.3 LSB) everywhere. The N half, whose units run at a higher gm/Id and whose compensation tracks the temperature less well, still misses by up to 64 nA (0.5 LSB) on its largest steps, low at ss_hot and high at the cold corners. A search whose residue lies within that distance of a major N carry (codes 8, 16, 24) can take the wrong branch there and end up to about 0.5 LSB from its best code. The searches of the sar and cal benches at tt end at codes 21, 50 and 30 and met their rows. This is not met to the 10 nA that a clean decision would want, and it is recorded as such in trim_dac-supply.md.
