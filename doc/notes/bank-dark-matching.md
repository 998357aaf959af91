# Dark level mismatch through the bank

Calibration steers the dark source away, so its mismatch stays in the output untrimmed, and the first cut kept it below 0.5 % with a 680 um2 reference stack and an equal dark source. Through the bank the dark level now copies three more devices: the bank's N output for its column (MNO, 4/8), the bank's N reference (MNBN) and the column's P diode (two 3.4/20, a fifth of the dark source). The output devices run near moderate inversion on 32 um2, so their mismatch alone comes to about 0.8 % of the dark level, or 0.3 uA at the output.

The model bench at tt (`signoff sim signoff/channel.toml model --corner tt`, extracted amplifier) shows it. Its columns are mismatch samples of bank and column together, so the bank's shared devices (MPREF, MPBN, MNBN) vary from column to column there, which makes its frame a little worse than an array's.

| attempt | code_error | fpn_before_ua | fpn_after_ua | cal, offset_corners at tt, uA |
|---|---|---|---|---|
| first bias cell | 0 | 0.928 | 0.157 | -0.155 |
| bank, outputs 4/8 from a 9.7/8 diode | 0 | 1.183 | 0.671 | -0.159 |
| outputs 4/20 from a 5/20 diode, follower MNBF on their gate line | 2 | 1.143 | 0.497 | -2.09 |
| outputs 4/20, column diode four 6.8/20 in series | 57 | 1.245 | 0.814 | |

The 4/20 outputs put 10 pF of gate on one line, so we drove it with a source follower from the diode's drain. The follower loop oscillated (the diode's drain swung between 0.3 and 2.3 V at 1.25 uA), the channel had not settled when the cal bench read its offset 9.6 us after a 1 us ramp, and the transistor calibration of the model missed by 2 codes. The larger column diode slowed the column's own start-up further. We kept the 4/8 outputs, so model_fpn_after is open at 0.671 uA.

A fix needs the output mirror in strong inversion on at least 80 um2 per column, with a gate line that is driven fast at power-up and stays stable, for example a compensated follower or a larger diode current while the bank wakes up.
