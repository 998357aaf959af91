# Bias bank and column bias

A sensor reads about 2,000 columns, and what only sets a DC level is now made once for 64 of them in the cell `bank`. Each column keeps what its own signal kicks and rebuilds, on its own rails, every gate whose source sits on a rail, in the cell `column_bias`. The hand-written top `spice/column.spice` holds one column (column_bias, dark source, amplifier, trim DAC with its shifters, load, comparator and level_down), and `spice/channel.spice` is one bank with one column, its other 63 outputs tied to vdd so that the bank draws its full current.

## The split

The bank takes the 5 uA reference into the same cascoded 17/40 PMOS stack as before and sends each column 1.00 uA, pulled by an NMOS output (`ibp[k]`) from the column's own P reference diode. That diode (two 3.4/20 in series under a 2/2 cascode) is a fifth of the dark source, so the dark level, the replica source, the `vcn` source and the two sink references all come from a diode on the column's own vdd. A millivolt of rail drop between bank and column then moves nothing but the output's drain voltage.

Lines sent as voltages are `vbpc`, the dark source's cascode gate (the rail drop only moves the drain of its 680 um2 stack), and `repm`, the replica common node, which is referred to the column. Each is decoupled in the column. `vgn` and `vgp` are made in the column by the replica in the amplifier, and they are decoupled to vss and to each other.

The window point is made in the bank by the mirror-diode replica stack (now at half width and half current), filtered by RFW (3.2 MOhm) and CFW (5 pF), and followed by a 5-transistor OTA on a 14 uA tail that drives the shared `repm` line. A transmission gate shorts RFW at power-up until a timer (two 0.5/20 PMOS on `vbp` into a 2 pF MIM) crosses an inverter's threshold 10 to 30 us after the reference is up (doc/notes/bank-startup.md). Why the follower stays in the bank is in doc/notes/window-follower-placement.md.

## Currents at tt

Supply bench at tt, extracted amplifier (`signoff sim signoff/channel.toml supply --corner tt`), and device currents from the same deck. The device currents were read with the first 4/8 outputs, and the devices on `vbn` now run at L = 8 on the L = 20 line of the 4/20 outputs (doc/notes/bank-dark-matching.md), so their currents are trimmed at tt only.

| part | line | current, uA |
|---|---|---|
| bank | iref diode stack | 5.0 |
| bank | N reference `vbn`, cascode line `vbpc` | 2.5 each |
| bank | cascode gates of the window stack | 0.5 each |
| bank | window stack | 3.2 |
| bank | window follower tail | 14 |
| bank | outputs to the columns | 64 x 1.00 |
| bank | all, with 64 outputs loaded | 92.9 |
| column_bias | replica source MPREP (part of the amplifier's 50) | 5.1 |
| column_bias | `vcn` (MPCN into two 0.79/2.8 diodes) | 4.9 |
| column_bias | `vcp` (MNCP out of two 1.6/2.7 diodes) | 5.0 |
| column_bias | `vcpi`, `vcni` (through RCPI, RCNI from `vcp`, `vcn`) | 0 |
| column_bias | sink reference `vbs`, kicked-sink reference `vbk` | 0.47 each |
| column_bias | DAC's iref sink (counted in the DAC) | 1.0 |
| column_bias | comparator's cascode-gate source (both modes, doc/notes/comparator-calibration-supply.md) | 0.2 |

| figure | value, uA | limit |
|---|---|---|
| idd_ua, one column with a bank of its own | 166.2 | 170 |
| bank_ua | 92.9 | 100 |
| column_ua | 73.2 | |
| column_ua without the present trim_dac (13.8) | 59.2 | |
| column_share_ua | 74.7 | 67.7 |
| column_share_ua with a 3 uA DAC in place of the present one | 63.6 | 67.7 |

The bank's outputs count in the bank, also the one that the column's P diode carries, so bank_ua plus column_ua is idd_ua. Against the plan's lines, the column's cascode gates take 9.9 uA (10), its rebuilt references 0.94 uA (3), and the comparator and shifters under 0.1 nA in read mode (0.1 uA). The present trim_dac still dumps its halves, so supply_column stays open until the new DAC lands.

## Figures

Every run is on the extracted amplifier with the other cells from their schematics, `signoff sim signoff/channel.toml BENCH --corner CORNER` (cal with `--samples 0`). Dc, ac, settle, startup, window_loop, psrr, supply, model, cal and noise ran on the final cells, with the 4/20 outputs and RF's body on vdd.

| row | tt | ss_hot | ss_cold | ff_cold | sf_cold | limit |
|---|---|---|---|---|---|---|
| gain | 7.990 | 7.978 | 7.983 | | | 7.76 to 8.24 |
| linearity, % | 0.130 | 0.350 | 0.183 | | | 0.5 |
| bandwidth, MHz | 7.74 | 6.23 | 8.33 | | | 6 |
| settling, ns | 215 | 290 | 279 | | | 300 |
| startup, uA (with the supply, late) | 4.81, 4.80 | 4.63, 4.42 | 4.48, 4.43 | 5.00, 5.00 | 4.31, 4.31 | 3.5 to 7 |
| window_phase_margin, deg | 106.8 | 109.0 | 108.4 | 105.1 | 110.9 | 60 |
| window_phase_margin_64, deg (1 kHz loop gain, dB) | 100.8 (15.1) | none (-11.4) | 173.7 (0.1) | 134.4 (3.1) | none (-5.8) | 60 |
| supply, uA | 166.2 | | | | | 170 |
| psrr_100k, nA | 27.7 | 34.1 | 33.7 | 26.7 | 34.3 | 40 |
| psrr_1m, nA | 117.0 | 140.2 | 145.6 | 104.4 | 137.6 | 40 |
| noise, nA rms | 13.62 | | | | | 15 (stretch) |
| offset_corners, uA | -0.396 | | | | | -0.6 to 0.6 |

The amplifier alone (`signoff sim signoff/amp.toml amp_ac --corner tt`) reads 7.95 MHz. The model bench at tt reads a code error of 0, and frame figures of 1.030 uA before and 0.454 uA after calibration (1.183 and 0.671 with the 4/8 outputs, 0.928 and 0.157 with the old bias cell), which doc/notes/bank-dark-matching.md explains. The output resistance row, already open, reads 3.69 MOhm at tt and 0.61 at ss_hot (3.61 and 0.66 with the 4/8 outputs).

Settling at ss_hot and ss_cold has only 10 to 21 ns of margin. The array lines run at 5 uA each within the 10 uA budget, and doc/notes/column-cascode-lines.md records what we tried. The noise row is met at tt (13.62 nA against 15.09 before), since the window point is filtered in the bank and the replica sink's gate `vbs` is decoupled by 2 pF in the column.

## With 64 columns

The window_loop bench also joins the other 63 columns' load to `repm` (their decoupling and replica diodes with rebuilt source and sink, as kit devices with m = 63). The follower then carries the sum of 63 columns' source and sink mismatch. At tt its loop gain at 1 kHz falls from 48 to 15 dB and `repm` moves from 1.591 to 1.642 V. At the other corners see the table: where no margin is printed, the follower sits at its rail with no loop gain left. A stronger follower does not fit the bank's 100 uA, and a follower in each column was too slow for the settling row at the current it can have. Matched source and sink units brought four corners to 95 to 134 degrees but cost the settling row at ss_cold 19 to 21 ns, beyond its margin, so they were not kept (doc/notes/window-follower-placement.md). This is open.

## Supply rejection

RF's body is on vdd, so `vbp` follows a ripple on vdd, and the 100 kHz row is met at every corner. With the 4/8 outputs it read 41.2 nA at ss_hot. A capacitor from `vbp` to vdd would help the 1 MHz row but needs a wake-up aid that none of our attempts provided without a cost elsewhere, and that row depends mainly on the amplifier (doc/notes/bank-supply-rejection.md).

## Ports

`bank`:

| pin | direction | function |
|---|---|---|
| iref | in | the system's 5 uA reference, drawn out of the pin |
| ibp[1:64] | out | 1.00 uA sunk from each column's `ibias` |
| vbpc | out | dark-source cascode gate, a voltage |
| repm | out | replica common node, driven by the window follower |
| repm_sense | in | the follower's sense input, joined to `repm` except in the window_loop bench |
| vdd, vss | supply | |

`column_bias`: `ibias vbpc vbp vgn vgp repm vcp vcn vcpi vcni idac icmp vdd vss`

| pin | direction | function |
|---|---|---|
| ibias | in | the bank's output current into the column's P reference diode |
| vbpc | in | dark-source cascode gate from the bank |
| vbp | out | dark-source gate |
| vgn, vgp | out | replica source into `vgn`, sink out of `vgp` |
| repm | in | shared replica common node, decoupled here by 1 pF |
| vcp, vcn, vcpi, vcni | out | array and input-side cascode gates |
| idac | out | 1 uA sink for the DAC's iref |
| icmp | out | 0.2 uA source for the comparator's cascode gate, on in both modes |
| vdd, vss | supply | the column's own rails |

`column`: `col out vmid ibias vbpc repm code5 code4 code3 code2 code1 code0 cal strobe cmp vdd vddi vlogic vss`, with `ibias`, `vbpc` and `repm` to the bank and the rest as the channel's pins. `vddi` is the input branch's supply, which the system joins to vdd.

`channel` keeps its pins: `col out vmid iref code5 code4 code3 code2 code1 code0 cal strobe cmp vdd vddi vlogic vss`.

## Notes for the array bench

Each column's `repm` decoupling (1 pF), replica diodes and `vgn`/`vgp` capacitors load the shared line, and each column's source and sink difference flows in it. `vbpc` carries only gate capacitance. The 63 tied outputs in the channel top stand in for the other columns' P diodes on the bank's vss only. The model bench takes each column as a mismatch sample of bank and column together, so the bank's mismatch appears per column there, which the shared bank of a real array does not do.

## After the merge with the damped amplifier

With the amplifier's compensation set for the swing ends, the bandwidth at ss_hot fell to 5.86 MHz, so the replica source MPREP and the sink reference feed MPSR were made 8 % wider (9.07/20 and 0.756/20, about 5.5 uA in the replica). The figures above predate that change; doc/notes/bandwidth-bank.md has the runs, and the README the sign-off run's figures.
