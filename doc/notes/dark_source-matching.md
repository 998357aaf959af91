# Dark source matching in the mismatch run

The dark source was sized from a first estimate for about 0.2 % sigma (17/20 um mirror devices). The 30-sample cal run at tt on the schematic gives 5.017 uA mean and 13.9 nA sigma, which is 0.28 %. The offset row still holds, at -0.535 uA worst against -0.6 uA, because the dark source error reaches the output as eight times its own, 0.11 uA sigma.

The mean is 0.34 % high, and that systematic part moves every column's offset after calibration by -0.14 uA. Together with the search's residue, which lies between one LSB below zero and zero, it puts the mean offset after calibration at -0.18 uA. We expect to remove the systematic part by matching the drain voltage of the dark source's mirror reference to that of its output, and to widen the mirror for the remaining sigma, when the corners are closed.

## What we found and changed

The systematic part was not the dark source's. At tt its mirror devices had equal VDS within 0.2 mV, and it delivered exactly its reference's current. The reference itself carried 5 uA plus the pin voltage over the bench reference's 100 MOhm source resistance, about 17 nA at tt, which is the 0.34 %. That part belongs to the system's reference and moves with its output resistance.

For the spread, the dark source and its reference are now stacks of two 17/20 devices each, which act as one 17/40 device of 680 um2 at about half the gm/Id, for roughly half the sigma by estimate. The stacks need about 0.6 V, so the cascode gate diode MPBC went from 1.5/9 to 1/14. The other mirrors on vbp keep single 17/20 devices at half their width. In an operating point at every corner (schematic, run once outside CI) the dark source follows its reference within 0.02 %, and its cascode keeps at least 0.23 V (ss_hot). The dark level per sample is printed by the cal_devices diagnostic (`signoff sim signoff/channel.toml cal_devices --corner tt --samples 30 --schematic`).
