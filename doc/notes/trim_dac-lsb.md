# trim_dac LSB reads 127 nA in the dac bench

At tt the dac bench gives lsb_na = 127.4 against the 125 nA target, and the range is -4.08 to +3.95 uA. The bench feeds iref from a 1 uA sink with 100 MOhm in parallel. The iref node sits near 1.92 V, so the resistor draws another 19 nA and the reference is 1.019 uA. The 1.9% error tracks the reference exactly.

We left the DAC as it is. The offset search trims whatever the LSB is, and the range still covers -4.0 to +3.875 uA. The bias block's own output resistance at iref sets the real error, so its value should be checked when that block exists.
