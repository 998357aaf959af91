# trim_dac output resistance without cascodes

The first trim_dac plan used plain long-channel PMOS unit sources. A characterisation run at tt (unit mirrored from a 125 nA diode, drain swept) gave about 3 nS of output conductance per unit, and it barely changed between L = 8 um and L = 16 um. With 32 units on at code 32 the PMOS half alone would be near 10 MOhm, and the current would move by about 0.2 uA over the vmid plus or minus 1 V swing.

We added one PMOS cascode per bit, with its width scaled to the bit, and cascoded the 4.0 uA NMOS sink the same way. Both cascode gates are self-biased by a res_high_po resistor in their reference branch (180 kOhm and 170 kOhm at 1 uA), so no extra bias current is needed and each source keeps about 0.25 V across it.

| run | corner | result |
|---|---|---|
| dac bench, schematic | tt | rout_mohm = 338 at code 32 |
| dac bench, schematic | ss_hot | rout_mohm = 257 at code 32 |
| DC sweep of out at codes 0, 32 and 63, schematic | ss_hot | smallest local resistance 47 MOhm, at code 63 and vmid + 1 V |

The DC sweep was a design-time deck outside benches/ and drives the bits from ideal levels.
