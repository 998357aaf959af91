# Dark source matching in the mismatch run

The dark source was sized by hand for about 0.2 % sigma (17/20 um mirror devices). The 30-sample cal run at tt on the schematic gives 5.017 uA mean and 13.9 nA sigma, which is 0.28 %. The offset row still holds, at -0.535 uA worst against -0.6 uA, because the dark source error reaches the output as eight times its own, 0.11 uA sigma.

The mean is 0.34 % high, and that systematic part moves every column's offset after calibration by -0.14 uA. Together with the search's residue, which lies between one LSB below zero and zero, it puts the mean offset after calibration at -0.18 uA. We expect to remove the systematic part by matching the drain voltage of the dark source's mirror reference to that of its output, and to widen the mirror for the remaining sigma, when the corners are closed.
