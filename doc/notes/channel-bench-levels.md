# Pixel levels in the channel bench

The first channel run reset the photodiodes to 1.46 V, the gate voltage at which the pixel's transconductor sinks 10 uA in a dc sweep. The dark row then read 14.1 uA and drove out into the rail, because the photodiode node is coupled upward by about 0.15 V when the row select turns on and the transconductor's drain rises from 0 to 1.3 V.

We reset to 1.33 V instead, which gives 9.5 uA dark, 5.4 uA mid and 0.06 uA bright at tt. Note that the dark level moves with the transconductor's threshold, from 8.1 uA at ss_hot to 11.4 uA at ff_cold, so at ff_cold the dark row asks for 6.4 uA at the amplifier input, slightly past the +5 uA of the dc rows.

## Reset level that follows the corner

With the fixed 1.33 V the dark row drew 12.7 uA at sf_cold, which is 7.7 uA at the amplifier input and past its range. The amplifier compressed there and followed the photodiode's drift with a gain near 2.3, so the tracked settling measure read 0.25 of the band at the end of a row (row channel_residual). The bench now takes the reset level from a replica of the pixel's transconductor carrying 10 uA, less the 0.13 V of row-select coupling. The dark row then draws 8.2 to 10.2 uA over the five corners, and channel_residual is at most 0.071 of the band (ss_hot) in the sign-off run.
