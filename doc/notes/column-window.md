# Column window and the window follower

The first cut set `vgp` with a 70 kOhm res_high_po below the replica, so the column sat one VSG of the P input device above a resistor drop. Nothing tied it to its window, whose bounds are the N mirror input node (`an`, one VGS above vss) plus Vdsat of MPI, and the P mirror input node (`ap`, one VSG below vdd) minus Vdsat of MNI. At ss_cold the column rested at 1.563 V, MNI had -14 mV of saturation margin at +5 uA and the input branch carried 4.23 uA against the replica's 5.00 uA. At sf_cold the branch fell to 3.13 uA, under the start-up row.

## Fix

- The replica diodes MNR and MPR now hang from a common node `repm` that a follower, first in the bias cell and now in the bank, holds at a fixed point of the window. `vgn` is fed by a 5 uA source and `vgp` is drained by a 5 uA sink, and the follower supplies their difference.
- The window point comes from a self-biased stack from vdd to vss: a P mirror diode replica with its cascode (MPDW, MPCW), RWP, RWN, and an N mirror diode replica with its cascode (MNCW, MNDW). The stack copies both input nodes, so `vmw` tracks both bounds. RWP:RWN is 200:250, which puts the column 5 % of the window above the middle, because at sf_cold the P input device's VSG leaves `vgp` only about 0.1 V above vss.
- The vgp sink (MNSINK, 40/4 at 5 uA) runs in weak inversion from its own 20/4 reference, so that it stays saturated with `vgp` near 0.11 V.
- The follower is a five-transistor OTA on a 20 uA tail. With 2.5 uA it recovered from the column's kicks with about 200 ns (it charges the two 2 pF gate-line capacitors through the replica diodes), which showed as a tail of 30 to 70 nA at 500 ns in the settle bench at ss_hot. Its sense input has its own pin (`repm_sense`), so the loop can be broken in a bench.

## Figures

Zero-input operating point and the smallest VDS minus Vdsat of any device of the amp, from the margins diagnostic on the schematic amp (`signoff sim signoff/channel.toml margins --corner X --schematic`). The input-branch current is the startup bench's, on the extracted amp with the reference ramped with the supply and with it arriving 5 us late.

| corner | column, V | vgn, V | vgp, V | smallest margin N at -5 / 0 / +5 uA, mV | smallest margin P at -5 / 0 / +5 uA, mV | input branch, uA |
|---|---|---|---|---|---|---|
| tt | 1.586 | 2.362 | 0.565 | 42 / 111 / 169 | 159 / 94 / 14 | 4.88, 4.80 |
| ss_hot | 1.451 | 2.123 | 0.570 | 49 / 140 / 216 | 197 / 119 / 23 | 4.84, 4.83 |
| ss_cold | 1.390 | 2.290 | 0.198 | 48 / 107 / 139 | 147 / 87 / 14 | 4.47, 4.56 |
| ff_cold | 1.730 | 2.566 | 0.625 | 37 / 92 / 137 | 132 / 76 / 8 | 4.96, 5.10 |
| sf_cold | 1.336 | 2.128 | 0.102 | 50 / 111 / 155 | 149 / 88 / 11 | 4.35, 4.23 |

Every device is saturated at every corner and swing end. The smallest margins belong to the output arrays at the swing ends (doc/notes/amp-output-resistance.md), not to the input devices. At sf_cold `vgp` sits at 0.10 V, under the plan's 0.15 V, and the weak-inversion sink still carries its current there. The branch still carries less than the replica at the cold corners, by 10 % at ss_cold and 13 % at sf_cold, because the replica diodes see VDS = VGS (about 0.9 V) and the input devices only 0.25 to 0.3 V, and drain-induced barrier lowering at L = 1 um moves the current by that much at -40 C. A replica with the input devices' drain voltage would need a second loop, and the start-up row (3.5 to 7.0 uA) keeps the margin.

The follower's loop gain, broken at `repm_sense` (`window_loop` bench, extracted amplifier), has 114 to 122 degrees of phase margin and a unity-gain frequency of 5.9 to 11 MHz over the five corners (row window_phase_margin, at least 60).

## Noise of the replica lines

Without capacitors on `vgn` and `vgp` the noise bench read 95 nA rms at tt, because the sink, the source, the replica diodes and the follower move the column voltage and the 2 pF column line turns that into current. With 1 pF on each line it read 17.4 nA, with 2 pF 13.8 nA. The 2 pF MIM capacitors stay (CGN, CGP, first in the bias cell and now in column_bias), now behind the replica diodes' 1/gm of 7 to 14 kOhm, so the column's kicks recover with about 30 ns instead of the first cut's 310 to 416 ns.

## In the bank

The stack, the follower and a 10 kHz low-pass filter between them now sit in the bank shared by 64 columns, and the stack runs at half width and half current with RWP:RWN still 2:2.5 (400 and 500 squares). The filter (RFW, 3.2 MOhm, and CFW, 5 pF) keeps supply ripple off the window point, and it is bypassed at power-up. The figures of the bank and its follower are in doc/notes/bank.md.
