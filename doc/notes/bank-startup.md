# Bank start-up

## Deadlock of the cascoded N reference

The first bank gave the PMOS stack that feeds the N reference diode (`vbn`) a cascode on `vbpc`, as the iref diode and the dark source have. The supply bench found the right operating point, but the startup bench at tt read 5 pA in the input branch with the reference on time and late, and the column sat at -1.44 V. `vbpc` is made by a long PMOS diode whose current comes from `vbn`, and `vbn` needed `vbpc` to conduct, so from a discharged start neither line could come up.

The stack that feeds `vbn` now has no cascode, as in the first bias cell, and `vbpc` follows from `vbn` once iref pulls `vbp` down. Its drain sits about 0.7 V further from its source than the reference's, which we took up by trimming the N reference diode MNBN to 9.7/8 (1.00 uA at each output at tt).

## Window filter bypass opened too early

The window point is low-pass filtered by RFW (3.2 MOhm) and CFW (5 pF), and a transmission gate shorts RFW until a timer node `ready` crosses the threshold of an inverter. The first timer charged an NMOS gate capacitor from a 0.5/20 PMOS on `vbp`. At tt it opened the bypass about 6 us into the 10 us ramp, before the window stack had settled, and the input branch read 2.47 uA 10 us after the ramp. The MOS capacitor has little capacitance below its threshold, and the bench's ideal reference pulls `vbp` below ground while vdd is too low for the diode, so the timer ran fastest when it should not run at all.

| timer | corner | input branch with the supply, uA | input branch with the late reference, uA |
|---|---|---|---|
| MOS capacitor, one 0.5/20 PMOS | tt | 2.47 | 4.77 |
| 1 pF MIM, two 0.5/20 PMOS in series | tt | 4.77 | 4.79 |
| 1 pF MIM, two 0.5/20 PMOS in series | sf_cold | 0.12 | 4.27 |
| 2 pF MIM, two 0.5/20 PMOS in series | sf_cold | 4.30 | 4.31 |

At sf_cold with 1 pF the bypass still opened 8 us into the ramp, the filtered point sat at 0.24 V, and the follower pulled `repm` so low that `vgp` collapsed to ground. With 2 pF the bypass opens 10 to 30 us after the reference is up, so the filter starts from a settled window point. The startup bench reads every run through the bypass in the late case, which is what the bench asks for (input branch 10 us after the reference). Runs: `signoff sim signoff/channel.toml startup --corner CORNER`, extracted amplifier.
