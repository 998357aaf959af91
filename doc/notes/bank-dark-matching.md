# Dark level mismatch through the bank

Calibration steers the dark source away, so its mismatch stays in the output untrimmed, and the first cut kept it below 0.5 % with a 680 um2 reference stack and an equal dark source. Through the bank the dark level copies three more devices: the bank's N output for its column (MNO), the bank's N reference (MNBN) and the column's P diode (two 3.4/20, a fifth of the dark source). The first bank's 4/8 outputs ran near moderate inversion on 32 um2, so their mismatch alone came to about 0.8 % of the dark level, or 0.3 uA at the output. The outputs are now 4/20 (see the last section).

The model bench at tt (`signoff sim signoff/channel.toml model --corner tt`, extracted amplifier) shows it. Its columns are mismatch samples of bank and column together, so the bank's shared devices (MPREF, MPBN, MNBN) vary from column to column there, which makes its frame a little worse than an array's.

| attempt | code_error | fpn_before_ua | fpn_after_ua | cal, offset_corners at tt, uA |
|---|---|---|---|---|
| first bias cell | 0 | 0.928 | 0.157 | -0.155 |
| bank, outputs 4/8 from a 9.7/8 diode | 0 | 1.183 | 0.671 | -0.159 |
| outputs 4/20 from a 5/20 diode, follower MNBF on their gate line | 2 | 1.143 | 0.497 | -2.09 |
| outputs 4/20, column diode four 6.8/20 in series | 57 | 1.245 | 0.814 | |
| outputs 4/20 from a 9.77/20 diode, no follower, other vbn devices L = 8 and trimmed | 0 | 1.030 | 0.454 | -0.396 |

The 4/20 outputs put 10 pF of gate on one line, so we drove it with a source follower from the diode's drain. The follower loop oscillated (the diode's drain swung between 0.3 and 2.3 V at 1.25 uA), the channel had not settled when the cal bench read its offset 9.6 us after a 1 us ramp, and the transistor calibration of the model missed by 2 codes. The larger column diode slowed the column's own start-up further. Those attempts kept the 4/8 outputs at 0.671 uA.

## Long outputs without a follower

The outputs are now 4/20 (80 um2 each) on the N reference line `vbn`, driven only by the diode MNBN at 2.5 uA. At 9.7/20 it gave 1.008 uA at each output at tt, so it was trimmed to 9.77/20. The line carries about 5,500 um2 of gate without a follower, and the startup row is met at every corner with it (doc/notes/bank.md). The bank's other devices on `vbn` (MNBC for `vbpc`, MNCPW, and the follower's tail MOT) stay at L = 8, and their widths were cut by the 2.46 that the L = 8 device carries more at the L = 20 diode's VGS at tt (MNBC 4.1, MNCPW 0.81, MOT 22), so their currents now move more across corners than with one length. The model bench at tt (`signoff sim signoff/channel.toml model --corner tt`, extracted amplifier) reads fpn_after_ua 0.454 and fpn_before_ua 1.030, so model_fpn_after is met, and model_fpn_before misses its stretch goal by 0.03 uA. The cal bench at tt (`--samples 0`) reads offset_corners -0.396 uA, inside its 0.6 uA limit, against -0.159 uA with the 4/8 outputs.
