# trim_dac LSB follows iref

Each half of the DAC copies iref with unit ratios, eight units in the reference for 1 uA, so the LSB is iref / 8. The dac bench feeds iref from a copy of the bias cell's mirror (2.1/4 from a 5/4 diode at 2.5 uA), which gives 0.987 uA at tt, and the LSB reads 123.1 nA. The PMOS half delivers 31.5 LSB within 0.6 % of iref times 31.5 / 8 at tt (operating point at code 63, design-time deck outside benches/).

Over the corners the LSB moves with the mirror from 117 nA (ss_cold) to 128 nA (ff_cold), and with 30 mismatch samples at tt it spans 114 nA to 133 nA. The range follows as 31.5 LSB each way, 3.69 uA at ss_cold and 4.03 uA at ff_cold. The search trims whatever the LSB is, but an offset before trim beyond the range at that corner cannot be trimmed.
