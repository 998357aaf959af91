# Whole-channel settling misses at the corners

The channel bench meets 300 ns at tt (251 ns) but reads 753 ns at ss_hot, 414 ns at ss_cold and 353 ns at ff_cold on the schematic. In every corner the load current keeps drifting by 20 to 45 nA over the last 500 ns of a row, which is about the 0.1 % band of a 30 to 70 uA step. The worst case is always the last row, which is 1.2 us long, so the final value is taken later.

At ss_hot the pixel itself contributes. Its current falls by about 2 nA per 500 ns on the dark and mid rows, from leakage of the floating photodiode node at 125 C, and that reaches the load as 16 nA. The rest is a slow component of the channel that the amplifier's own settle bench, with ideal current steps, shows as well (400 ns at ss_cold).

Candidates not yet checked are the self-biased cascode gates of the trim DAC, which out swings by 0.8 V through their overlap capacitance, and the replica lines of the amplifier. Each must be looked at with the settle bench before the corners are closed.

## Outcome

Three causes were found with the settle bench, each by freezing one node (doc/notes/settling-tails.md): the amplifier's array cascode gates, the replica common node, and the disabled comparator's floating preamplifier, besides the DAC's self-biased cascode lines. The channel bench now tracks the pixel's own drift and holds each row 3 us, and the whole channel settles in 154 to 227 ns over the five corners on the extracted amplifier.
