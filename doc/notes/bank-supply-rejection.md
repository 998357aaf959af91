# Supply rejection at the column bias

The dark-source gate `vbp` is rebuilt in each column from the bank's 1 uA by the P reference diode, and RF (300 squares of res_high_po) keeps the diode's noise off it. A ripple on vdd must move `vbp` by the same amount, or the dark source and the replica source turn it into current at the load. RF's body was tied to vss, so its distributed capacitance pulled `vbp` towards vss above the filter's corner.

RF's body (the n-well under the resistor) is now on vdd. The change costs nothing at DC and left the settling row at ss_cold exactly where it was (282.2 ns). With the bank's 4/8 outputs it met psrr_100k at four corners and missed it at ss_hot by 1.2 nA. With the 4/20 outputs (doc/notes/bank-dark-matching.md) psrr_100k is met at every corner, and the figures are in doc/notes/bank.md.

## Runs

All runs are on the extracted amplifier with the other cells from their schematics (`signoff sim signoff/channel.toml BENCH --corner CORNER`). The kept design's figures are in doc/notes/bank.md.

| RF body | CBP, `vbp` to vdd | wake-up device | psrr_100k, nA | psrr_1m, nA | other rows |
|---|---|---|---|---|---|
| vdd | none (kept), 4/8 outputs | none | 31.7 (tt), 41.2 (ss_hot), 36.9 (ss_cold) | 126.9 (tt), 143.1 (ss_hot), 159.1 (ss_cold) | all locked rows met |
| vdd | 5 pF | none | 13.7 (tt) | 101.6 (tt) | startup missed: tt 4.35 and 8.07 uA, ss_cold under 2 uA |
| vdd | 2 pF | none | | | startup missed: late reference 1.31 uA at tt and ss_cold |
| vdd | 1 pF | none | 33.5 (ss_hot) | 132.0 (ss_hot) | startup missed with the late reference: tt 0.55, ss_hot 0.55, ss_cold 0.43, sf_cold 0.26 uA |
| vdd | 2 pF | MPWU | 21.1 (tt), 27.2 (ss_cold) | 109.5 (tt), 139.8 (ss_cold) | startup met at every corner, linearity at ss_hot 0.565 % (limit 0.5) |

The 5 pF and 2 pF rows also carried the matched replica units of doc/notes/window-follower-placement.md, with a 20 uA follower tail in the first 5 pF row.

## Why the capacitor did not stay

CBP starts at 0 V after the supply ramp and must charge to the diode's VSG (1.9 V at tt). The bank's 1 uA does that at about 0.16 V/us with 5 pF, and the last part of the approach is slow as well, because the diode's gm at 1 uA is only about 2.5 uS. With the reference 5 us late, the startup row reads the input branch while the column is still waking up.

MPWU was a 1/2 PMOS from `ibias` to vss with its gate on `vbpc` and its own well on its source. It pulls `ibias` down while it sits near vdd and stops one threshold above `vbpc`. With it, 2 pF met the startup row at every corner (3.5 and 5 pF still missed at ss_cold and sf_cold). At rest `ibias` sits only 0.5 to 0.7 V above `vbpc`, though, and at ss_hot MPWU's leakage moved the dark level enough to lift the code-24 linearity from 0.324 % to 0.565 % (the dc deck at ss_hot run again directly, with and without MPWU). With its well on vdd, the body effect stopped the pull-down too early (5 pF, late reference at tt 1.90 uA).

A capacitor on `vbp` needs a wake-up aid that is off by more than a threshold at rest, for example one switched by the bank's power-up timer, which would add a pin to `bank` and `column_bias`. We left that for a later change, so psrr_1m stays open. Most of the 1 MHz figure enters on the amplifier's side (its compensation resistor's body and the node `col`).
