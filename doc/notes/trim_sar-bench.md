# sar bench with the comparator cell

The sar bench first put a behavioural comparator (a B-source tracking the sign of out - vmid while strobe was high) and an ideal offset current between trim_dac and level_down. The rows sar_cycles and sar_restart rested on that stand-in, which has no offset, no kickback, no bias start-up and no half-LSB sink.

The bench now runs the blocks of the channel's calibration loop. trim_sar in d_cosim drives the shifters for cal and the code and the comparator's strobe directly, trim_dac sources into out through the load, and the comparator cell senses out against vmid with its en from the shifted cal and its bias from a copy of the column's, the dark level steered by cal (benches/comparator_bias.spice). Its decision reaches trim_sar through level_down. The amplifier's offset is a bench voltage behind 1 MOhm into out, stepped between calibrations. The DAC's iref is a copy of the bias cell's 1 uA mirror.

The run has four parts. A first calibration at +1.3 uA keeps start high until 2.3 us past done (restarts). A second one follows a step to -2.2 uA. A reset pulse comes while start is still high (reset_launches, trim_sar-reset.md). Six short calibrations last step the offset by 25 nA across one LSB (residue_min_na, residue_max_na, trim_dac-residue.md).

| corner | done_cycles | restarts | reset_launches | code after +1.3 uA | code after -2.2 uA | residue over one LSB, nA |
|---|---|---|---|---|---|---|
| tt | 17 | 0 | 0 | 21 | 49 | -51.8 to 44.4 |
| ss_hot | 17 | 0 | 0 | 21 | 50 | -66.1 to 26.7 |
| ss_cold | 17 | 0 | 0 | 20 | 50 | -52.0 to 36.8 |
| ff_cold | 17 | 0 | 0 | 21 | 49 | -42.0 to 59.2 |
| sf_cold | 17 | 0 | 0 | 21 | 49 | -62.9 to 36.8 |

Schematic, `signoff sim signoff/channel.toml sar --corner CORNER`, about 85 s a run.

In the control script, ngspice reads the `>` of a comparison in a `let` line as an output redirect when the line holds more than one, so every comparison there is written with `gt`.
