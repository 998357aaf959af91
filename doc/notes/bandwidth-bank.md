# Bandwidth at ss_hot with the bank

The amplifier with its damping set at the swing ends read 6.11 MHz at ss_hot on the first bias cell, and the first bank with the earlier amplifier read 6.23 MHz. Together, with the new trim DAC and the cancellation capacitor CPSR, the ac bench read 5.86 MHz at ss_hot, under the 6 MHz row. The input branch is the cause: the column's rebuilt replica source runs 0.4 uA above its sink at ss_hot, the window follower returns the difference, and the input devices settle at about 4.6 uA instead of 5 uA, so their gm and the input pole fall.

We tried these on the merged channel (`signoff sim signoff/channel.toml ac --corner ss_hot`, extracted amplifier, variants of the column bias and dark source netlists in `build/`):

| change | bw at ss_hot, MHz | other effect |
|---|---|---|
| as merged | 5.864 | overshoot 4.83 % at ss_cold |
| trim DAC of the first cut in place of the new one | 5.843 | |
| without CPSR (70 fF on col) | 5.948 | psrr_1m rises back towards 100 nA |
| vcp and vcn bypass MOS 5/5 instead of 10/10 | 5.984 | overshoot 6.17 % at ss_cold (with CPSR removed) |
| vcp and vcn bypass MOS 40/20 | 5.804 | |
| CGN and CGP 1 pF instead of 2 pF | 5.975 | |
| both of the two above | 6.093 | overshoot 6.63 % at ss_cold, noise 14.3 nA at tt |
| repm decoupling 5 pF instead of 1 pF | 5.880 | |
| replica source MPREP and sink reference MPSR 8 % wider | 6.088 | overshoot 5.25 % at ss_cold, supply_column 67.3 uA |

We kept the wider replica source and sink reference, because the bandwidth row is locked and the overshoot row is the design's own. The overshoot row at ss_cold stays in `signoff/pending`. A higher gm in the half that carries the class AB peak lowers its damping, so the next step is to retune RP and RN (and the out-to-vgp comb that the over-range recovery relies on) on the bank's own gate-line impedances, which are higher than the first bias cell's.
