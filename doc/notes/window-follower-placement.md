# Where the window follower sits

The replica diodes MNR and MPR stay in each column's amplifier, with their 5 uA source and sink rebuilt in column_bias. The follower that holds their common node `repm` at the filtered window point can sit in the bank, driving one `repm` line that every column decouples, or in each column. We tried both.

## Shared follower on a 6 uA tail

With a 6 uA tail the loop read 97 degrees of phase margin at tt with one column. The window_loop bench then joined the other 63 columns' load to `repm` (their 1 pF decoupling and their replica diodes with source, sink and gate-line capacitors, as kit devices with m = 63). `repm` fell from 1.59 V to 1.14 V and the loop gain at 1 kHz to -84 dB. Each column's replica sink then carried 5.95 uA against a 5.16 uA source, so 63 columns asked the follower for about 50 uA, far beyond its tail. The sink reference was fed by a narrow 0.85/20 PMOS whose current came out 14 % high.

## Follower in each column

A 5-transistor OTA in column_bias (10/2 input pair, 1.5 uA and then 2.5 uA tail from the sink reference) took the mismatch locally, but its loop closes on the 2 pF lines `vgn` and `vgp` behind the replica diodes, so its unity-gain frequency was 0.41 MHz. The column's kicks into `vgn` and `vgp` then left `repm` and `col` creeping back with a 150 to 200 ns time constant, and the settle bench at tt read 367 ns (1.5 uA tail) and 387 ns (2.5 uA tail), against 228 ns with the shared follower. A fast enough loop would need about 10 uA in every column.

## What we kept

The follower is back in the bank with a 14 uA tail (MOA and MOB 40/2), and the sink reference MPSR is now 0.7/20, so source and sink agree within about 0.1 uA at tt. The settle bench at tt reads 238 ns. The window_loop bench runs the loop twice, alone and with the 63 other columns' load on `repm`, and prints both phase margins under `pm_deg`, so the row judges the worse one. Its figures are in doc/notes/bank.md.

## The 64-column check

With the 63 other columns on `repm`, the 14 uA follower still loses its loop gain at four corners (figures in doc/notes/bank.md). One column's replica source and sink, from the window_loop bench's operating point at each corner (extracted amplifier):

| corner | source MPREP, uA | sink MNSINK, uA | difference, uA | `vgp`, V |
|---|---|---|---|---|
| tt | 5.09 | 4.99 | +0.10 | 0.59 |
| ss_hot | 5.06 | 4.65 | +0.41 | 0.60 |
| ss_cold | 4.85 | 4.93 | -0.08 | 0.22 |
| ff_cold | 5.05 | 5.30 | -0.25 | 0.64 |
| sf_cold | 5.05 | 4.56 | +0.49 | 0.12 |

A 14 uA tail covers 0.22 uA a column. Two causes add up: the 0.7/20 sink reference feed is narrow, so its ratio to the 3.4/20 reference diode moves from 0.437 (ss_hot) to 0.514 (ff_cold), and the sink's drain at `vgp` sits at 0.12 V at sf_cold, where its ratio to the diode falls from 10.5 to 9.0. Full-width feeds would fix the first but not the second, so the shared line needs a way for each column's difference to return locally, or a follower that can carry about 35 uA, which the bank's 100 uA does not allow. This is open.
