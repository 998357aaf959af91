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

`make crossings`, run once outside CI on the final circuits with the extracted amplifier, gave 57 runs with a value each and no failed run. Of 137 judged rows, 129 were met and 8 missed, and every miss is the output resistance of amplifier and DAC (row amp_output_resistance), which misses at the sign-off corners too and stands in `signoff/pending` (doc/notes/amp-output-resistance.md). The make target exits non-zero because of those misses.

| crossing | settling, ns | linearity, % of 40 uA | input branch after start-up, uA | output resistance, MOhm |
|---|---|---|---|---|
| ss_3v6_cold | 181 | 0.19 | 4.74 | 4.49 |
| sf_3v0_cold | 252 | 0.17 | 4.23 | 2.59 |
| sf_3v0_hot | 229 | 0.37 | 4.90 | 0.68 |
| fs_3v0_hot | 221 | 0.36 | 4.87 | 0.67 |
| fs_3v0_cold | 212 | 0.23 | 4.31 | 3.07 |
| ff_3v0_hot_high_rc | 219 | 0.33 | 4.98 | 0.67 |
| ff_3v0_hot_low_rc | 222 | 0.10 | 4.98 | 3.14 |
| ss_3v0_cold_low_rc | 200 | 0.17 | 4.47 | 4.73 |

The DAC, comparator, shifter and sar rows were met at every crossing, and level_up at fs, 3.6 V, -40 C with 1.6 V logic switches in 1.25 ns. Before the fixes the first cut missed settling at sf 3.0 V -40 C (372 ns), sf 3.0 V 125 C (314 ns), fs 3.0 V 125 C (312 ns) and ff 3.0 V 125 C with high resistors (393 ns, linearity 0.651 %).

The ac bench is not among the shortest benches and was not run at the crossings, so the bandwidth there rests on the sign-off corners.

After the comparator changed for the supply current while calibrating (doc/notes/comparator-calibration-supply.md), `tclsh scripts/crossings.tcl comparator sar` ran those two benches again at the eight crossings. All 16 runs gave their values and every row was met: the kickback reads 0.09 to 0.67 mV (sf_3v0_hot) and the residue over one LSB -63.5 to 58.8 nA. The other benches were not run again at the crossings.
