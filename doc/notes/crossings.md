# Crossings

The five sign-off corners pair slow transistors with a low supply and fast ones with a high supply. The specification's ranges also allow the other pairings, so before the corners count as closed we run each block's shortest bench once at the crossings below. `make crossings` runs them outside CI and is never called from CI.

| crossing | process | vdd (V) | temperature (C) | resistors and capacitors | vlogic (V) |
|---|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 | -40 | high | 1.6 |
| sf_3v0_cold | sf | 3.0 | -40 | high | 1.6 |
| sf_3v0_hot | sf | 3.0 | 125 | high | 1.6 |
| fs_3v0_hot | fs | 3.0 | 125 | high | 1.6 |
| fs_3v0_cold | fs | 3.0 | -40 | high | 1.6 |
| ff_3v0_hot_high_rc | ff | 3.0 | 125 | high | 1.6 |
| ff_3v0_hot_low_rc | ff | 3.0 | 125 | low | 1.6 |
| ss_3v0_cold_low_rc | ss | 3.0 | -40 | low | 1.6 |
| fs_3v6_cold_logic_1v6 | fs | 3.6 | -40 | high | 1.6 |

The skewed crossings take the resistors and capacitors high, as the skewed sign-off corner does. At ss with 3.6 V we also keep vlogic at 1.6 V, because that pairing is the hardest one for the level shifters.

## Benches

| block | bench |
|---|---|
| amplifier | dc, settle |
| bias start-up | startup |
| trim DAC | dac |
| comparator | comparator |
| level shifters | shifters |
| trim_sar with the DAC | sar |

Every bench runs at the first eight crossings. The last crossing is the level_up case of the design review (1.6 V logic against 3.6 V at -40 C, with the skew that slows the NMOS), and only the shifters bench runs there.

## How it runs

`scripts/crossings.tcl` writes one scratch configuration per crossing into `build/crossings/`, from the benches, cells and rows of `signoff/channel.toml` and the locked limits, with the crossing as the only corner. Rows that name their own corners or use mismatch samples are left out, and the script says which. Each bench then runs through `signoff sim` at its crossing, two simulations at a time, so the rows are judged by the sign-off tool itself and the cells are the ones that the channel's configuration names, extracted where it gives a layout.

The script prints one line per judged row (crossing, bench, figure, value, limit, and met or missed) and writes the same table to `build/crossings/table.md`, followed by the cells that were simulated from their extracted layout. A run that fails, a row that is not measured and a bench that no row judges are listed below the table, and the script then exits non-zero, as it does for a missed row. Bench names on the command line run those benches alone, for example `tclsh scripts/crossings.tcl settle`.

## Results

A case that breaks a block at a crossing is mended and kept as a row, or it is listed here with its figure.

The target was built and run on the circuits of its time, before the amplifier's redesign was finished, with the output-resistance row of the dc bench added to the configuration (`dc.rout_mohm`, at least 5 MOhm). All 57 runs gave a value on the schematic netlists, and the dc, settle and startup benches were run again at all eight crossings once the channel simulated the extracted amplifier. Every row was met at every crossing except that output resistance. On the extracted amplifier it read 0.67 to 0.68 MOhm at the three 125 C crossings with high resistors and 2.6 to 4.7 MOhm at the others. That case is the amplifier's and stays open until the recorded run.
