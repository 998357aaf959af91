# Comparator kickback through the cascode gate line

In the first cut the strobe edges moved inp by about 1.1 mV at tt, against the 1 mV allowed. The StrongARM input pair pulled the preamplifier outputs down by 0.33 V at the rising edge and up by 0.4 V at the falling edge. That common-mode step reached the cascode gate line (ncas) through the overlap capacitance of both cascodes and moved it by 65 mV, because ncas is a diode stack at 2 uA with no decoupling. The cascode sources followed, and the drain of the input device on inp coupled the step through its own overlap capacitance.

We added a MOS capacitor of 9 um2 on ncas (and a small one on nbias) and halved the StrongARM input pair to W = 4 um, which the preamplifier gain allows. The disturbance on inp was then 0.28 mV at tt and at most 0.40 mV at ff_cold.

The ncas capacitor slowed the bias start-up when en rose, since ncas discharged in read mode and recharged from the 2 uA branch. A first try with 36 um2 brought the disturbance down to 0.16 mV, but ncas was still 3 mV short of its final value 300 ns after en rose at ss_hot. With 9 um2 ncas was within 1 mV of its final value 250 ns after en at tt and ss_hot, and the first strobe, 350 ns after en, decided correctly in all 30 mismatch samples at tt.

The present comparator holds its cascode gate at vdd in read mode and lets it fall into place when en rises. With a 2.5 uA preamplifier and 90 um2 on that gate it reads 0.28 mV at tt and 0.37 mV at ff_cold (doc/notes/comparator-calibration-supply.md).
