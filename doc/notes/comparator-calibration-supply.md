# Supply current while calibrating

The supply row holds at typical whatever the channel does, and calibration runs in every frame's blanking. The first comparator drew 183.3 uA from vdd and vlogic while calibrating at tt against the 170 uA limit, while read mode drew 158.8 uA (supply bench, extracted amplifier, `signoff sim signoff/channel.toml supply --corner tt`).

## Cause

While cal is high the channel draws three currents that read mode does not:

| part | uA at tt |
|---|---|
| dark level, steered to vss (in read mode it flows into the pixel and is excluded with it) | 5.0 |
| comparator bias: a 2 uA sink from column_bias, a 2 uA PMOS mirror and an 11.1 uA preamplifier tail | 15.2 |
| strobe shifter (2.2 uA) and StrongARM latch (1.6 uA) at 3.3 V, strobe at 10 MHz, and 0.2 uA from vlogic | 4.0 |

The supply bench held cal low, so no run had measured the channel while it calibrates. It now runs read mode and then calibration (cal high, no row selected, code 32, strobe at 10 MHz and 50 ns high) and prints `idd_cal_ua` for the row `supply_cal`.

## Fix

With 11.2 uA of room above read mode and the dark level's 5 uA spent in any case, the preamplifier and the latch had to fit in about 6 uA together. The comparator now works as follows.

- The dark level's steering switch leads into the comparator's bias diode (pin `dump` of dark_source, pin `nbias` of the comparator) instead of to vss. The diode, two 2.7/4 units, sets a 2.5 uA tail (one unit) and the half-LSB sink.
- The preamplifier keeps its 36/2 pair and 10/1 cascodes. Its loads are 1.6/8 diodes without the cross-coupled pair, which gives a gain near 7 with an output pole fast enough that a trial bit's residue is gone at the next strobe.
- The StrongARM latch, its output inverters and the NOR latch run on vlogic, so strobe drives the latch at 1.8 V and the strobe's level shifter is gone. Its input pair is 4/1 for matching, and its latch pairs stay at L = 0.5 for speed at 1.6 V and -40 C.
- The cascode gate line `ncg` is held at vdd in read mode and fed through a PMOS switch while calibrating from a stack (10/1 over 0.8/4) that column_bias feeds with 0.2 uA in both modes. The source is two 0.6/20 on vbp. A 30/3 MOS capacitor holds `ncg` against the latch's kickback.

Figures at tt (schematic cells, extracted amplifier, `signoff sim`):

| part while calibrating | before, uA | now, uA |
|---|---|---|
| dark level | 5.0 to vss | 5.0 into the comparator's bias |
| comparator from vdd | 15.2 | 2.5 |
| strobe shifter and latch | 4.0 | 0.9, from vlogic |
| cascode-gate stack | | 0.2, in read mode as well |
| whole channel | 183.3 | 167.6 |

Read mode rose by the stack's 0.2 uA, to 159.0 uA, and the own row supply_column to 67.53 uA against 67.7. The whole sign-off run of commit 2977be1 (`.ci/run` on a clean clone) gives the same figures, and the offset row reads -0.935 uA at worst over its 30 samples, 5 of them outside plus or minus 0.6 uA, on a new draw of the samples.

## Review of the change

The changed plan was reviewed from the specification and the plan alone before it was built. The reviewer found three faults.

- Holding the cascode gate at vdd and nbias at vss put vdd across the cascode-gate diode in read mode, 8 to 59 uA. The stack is now apart from nbias.
- The first preamplifier (2/9 loads with a 1/9 cross-coupled pair) had a time constant of 41 to 49 ns, so at the strobe, 100 ns after a trial bit, it still held 9 to 13 % of the previous residue, and bit 4 could go the wrong way. A bench of the comparator alone with ideal bias currents, 20 strobes each 100 ns after a step of out between 40 mV and 1 mV on either side of vmid, confirmed it with 8 wrong decisions of 20 at tt. The cross-coupled pair is gone and the loads are smaller, and with the present sizes the same bench decides every strobe right at the five corners. That bench ran outside the sign-off.
- The tail ratio and the sink fell short of their targets through narrow-width effects. The tail is now a unit of the diode, and the sink is 0.42/12.

## What failed on the way

- With the latch on vlogic and a 4/0.5 tail switch, the first preamplifier's outputs rested near 1.85 V, above vlogic. The latch's internal nodes fell before its NMOS pair turned on, and the coupling through that pair resolved the wrong sign at tt. A current-limiting 0.42/4 tail fixed the sign but took about 25 ns at ss_hot, long enough for the kickback to reverse a 5 mV input. The diode loads now rest at 1.25 to 1.98 V (1.66 V at tt), and the wide tail switch works at every corner.
- The first cascode-gate source was a single 0.7/20 on vbp, switched with cal. Its channel charge moved vbp by 3.6 mV when cal fell. The channel bench at tt then settled the first row after calibration in 795 ns, on a tail of the dark level. The source now runs in both modes. In the same bench vbp moves by about 0.1 mV when cal falls, and that row settles in 219 ns.
- With 30 um2 on the cascode gate the kickback row missed at two hot crossings, 1.19 mV at sf, 3.0 V and 125 C and 1.14 mV at ff, 3.0 V and 125 C with high resistors (`tclsh scripts/crossings.tcl comparator`). The capacitor is now 90 um2, and the eight crossings read 0.09 to 0.67 mV.

## Costs

Comparator bench at the five corners in the sign-off run of 2977be1, schematic:

| figure | before | now |
|---|---|---|
| kickback onto out, mV | 0.20 to 0.38 | 0.10 to 0.37 (ff_cold), row at most 1 |
| decision time, ns | about 1 | 2.4 (ff_cold) to 34 (sf_cold), inside the 50 ns strobe |
| hysteresis, mV | within one 0.25 mV step | up to 0.42 (ss_hot) |

The trip point's spread over 30 mismatch samples at tt, in the same bench of the comparator alone, is 1.68 mV sigma against 1.78 mV for the first comparator. These runs were outside the sign-off.

The preamplifier now needs about 250 ns after cal rises before its outputs settle, because the 2.5 uA tail must discharge the pair's source and drains from vdd. trim_sar's first strobe comes 500 ns after cal rises. The comparator bench reads the current into inp 250 to 340 ns after en, before its first strobe at 350 ns, so its input_cal_na (46 nA at ss_cold, 64 to 67 nA at the other corners) still carries some of that start-up on top of the half-LSB sink. The model's comparator deck reads its sink 300 to 390 ns after en in the same way, and the model row holds at 0 codes at tt and 1 code at ss_hot.
